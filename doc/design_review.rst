Design review
=============

The plan was reviewed before design work by reading and calculation, and a
second reading of the plan and the specification added three cases. Each
finding below has a failing case that was worked through by hand, and the
plan was changed for each before circuits were drawn. No limit of the
specification was eased. The last column names the bench, row or run that
shows the fix, or says plainly that it is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Coupling capacitors inside the core pin the gates at vcm_rf and
       vcm_lo in every DC analysis, so a static LO leaves the quad balanced.
       The offset bench then reads switch mismatch, the linearity sweep
       finds no cubic term and .noise sees no conversion.
     - high
     - The coupling networks are blocks of their own (ronquad_rfin,
       ronquad_loin) outside the core. DC and noise benches drive g_p, g_n,
       lg_p and lg_n through 50 ohm at the replica voltages, with the LO
       frozen at vcm_lo plus and minus 0.3 V.
     - offset and noise benches, which print each frozen state, and the
       model bench, whose fit stops when the DC sweep's slope and the
       100 kHz AC gain differ by more than 1 dB
   * - 2
     - The fold-node pole was left out of the gain budget. With 1 mS in the
       conducting switch and 60 to 100 fF on the fold node, only half of the
       RF current reaches the quad, and the slow corner lands near 8 dB.
     - high
     - Quad and loads carry 0.4 mA a side with 1.8 kohm loads, R_deg is
       40 ohm, the pair has shared drains, and the fold node is budgeted at
       80 fF or less. The next stage is 50 kohm differential and the common
       mode sense is 100 kohm or more a side.
     - conv_gain_typ and conv_gain at every corner on the extracted core.
       The extracted fold capacitance is in the README.
   * - 3
     - A quad at peak-fT density at balance needs vcm_lo of about 1.63 V,
       above a 1.62 V supply at ss_cold.
     - high
     - The quad runs at half its peak-fT density at balance and its replica
       is fed by one wide PMOS. Bodies move to an isolated p-well if
       vdd - vcm_lo falls under 0.12 V at ss_cold.
     - conv_gain at ss_cold, and make crossings, which records vdd - vcm_lo
       and the fold nodes at every corner and crossing
   * - 4
     - The pair's source-gate voltage was planned at 0.8 V at ss_cold, under
       threshold, so the tails keep 0.2 V and lose current.
     - high
     - vcm_rf comes from a diode-connected copy of one input finger at the
       pair's density, hanging from a tail copy that keeps 0.3 V.
     - conv_gain at ss_cold, and make crossings, which records the tails'
       source-drain voltage
   * - 5
     - Start-up time counted from vdd crossing 1.62 V on a 10 us ramp
       measures the ramp itself (about 1800 ns at ff_hot), and no fast
       ramp was tried.
     - high
     - settle_ns counts from the end of each ramp. The deck runs a 10 us
       and a 100 ns ramp and prints the worse.
     - startup bench, ref_startup at every corner
   * - 6
     - With the start-up branch cut, a dead mixer's small feedthrough is
       within 1 dB of itself from the first window, so wake-up reads about
       100 ns and passes.
     - high
     - meas/wake.tcl prints no figure unless the settled IF is at least
       8 dB above the RF and the cycle before release lies more than 1 dB
       below it.
     - tcltest cases wake-2 to wake-5, and the planted start-up fault
   * - 7
     - A model gain from a DC sweep with an ideal sgn(lo) has neither the
       fold loss nor the LO transition loss, so it reads 1.2 to 5 dB above
       the transistors.
     - high
     - Gain comes from an AC run at f_RF of the core with the quad frozen,
       times a commutation factor from a transient of the quad alone. Only
       a3/a1 comes from the DC sweep.
     - model_gain at every corner (model bench)
   * - 8
     - A 300 ns reference restart, CMFB slewing and a window that ends at
       its time point add to about 530 ns at ss_cold.
     - medium
     - The reference restarts within 100 ns, the CMFB loop is budgeted
       100 ns near 20 MHz unity gain, and the amplitude window is centred
       on its time point.
     - wakeup at every corner
   * - 9
     - A start-up branch that never turns off raises the reference current
       and still passes a check of at least half the design value.
     - low
     - The deck prints no figure unless the final current lies within 0.5
       and 1.5 times its design value, and prints the branch current after
       start.
     - startup bench and the project's startup_branch row
   * - 10
     - Fold nodes driven low in power-down leave each PMOS tail holding the
       whole supply, about 0.9 uA of leakage at ff_hot.
     - medium
     - Every stack keeps two off devices in series in power-down, no node is
       driven so that one wide device holds the supply, and tails use L of
       0.5 um.
     - pd_current at ff_hot
   * - 11
     - A wake-up judged against its own last cycle passes a slow tail: with
       1 - 0.3 exp(-t/2 us) after release, the last cycle of a 1 us run is
       at 0.8 of final, still over 8 dB, and wake-up reads about 115 ns
       while the IF is 2.3 dB low at 500 ns.
     - high
     - meas/wake.tcl takes the final amplitude from a settled run with pd
       low at the same corner and RF level, and gives no figure when the
       last wake-up cycle differs from it by more than 0.5 dB.
     - tcltest case wake-5, wakeup at every corner
   * - 12
     - No run covers ff at 85 C and 1.62 V, where the constant-gm reference
       and low resistors give the largest tail and sink currents at the
       lowest supply, and a tail or sink can leave saturation.
     - medium
     - make crossings runs every bench at ff, 85 C, 1.62 V with low
       resistors, besides the plan's crossings.
     - make crossings and its committed report
   * - 13
     - A model gain fitted at 2.41 GHz into the IF loads carries their
       roll-off (about 17 dB), and a signed gain error of -17 dB meets a
       lone maximum of 1 dB.
     - high
     - The fit takes the AC signal current into the shorted IF nodes at
       f_RF times the IF impedance at 10 MHz, and gain_error_db is the
       absolute difference.
     - model_gain at every corner (model bench)

Review of the first circuit
---------------------------

The landed first circuit was read block by block and its operating points
were read at the corners and at two crossed conditions. Four more findings
came out of that reading, each with the runs that showed it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - conv_gain_typ was 11.73 dB on the schematic against 11 dB, which
       must hold extracted. 25 fF and 50 fF more on each fold node gave
       11.47 dB and 11.18 dB at tt. The pair's drain conductance at the
       fold node was 0.86 mS beside 4.6 mS in the conducting switch.
     - high
     - The pair moved to L = 0.18 um (0.43 mS) and the RF coupling to 2 pF
       a side. The schematic gave 12.65 dB at tt, and the extracted core
       gives 12.16 dB (.ci/run). The fold nodes were kept compact in the
       drawn core, and their extracted capacitance is in the README.
     - conv_gain_typ and conv_gain on the extracted core, and
       core_conv_gain in the drawn core's own configuration
   * - 15
     - The PMOS tails ran in triode at every corner (0.157 V source-drain
       against 0.241 V of Vdsat at ss_cold), and the CMFB tails at ff,
       85 C and 1.62 V.
     - medium
     - The tails are twice as wide and the copied headroom grew from
       0.29 V to 0.39 V at tt. The CMFB tails are three times as wide.
     - make crossings, whose report gives Vds - Vdsat of every current
       source at the three corners and five crossings
   * - 16
     - The quad ran at 8.3 uA/um at balance, far from its peak-fT density,
       and no run showed the trade.
     - medium
     - make quad_density runs the gain at tt against switch width. The
       quad moved to 12 um (16.7 uA/um), 0.21 dB under the best width,
       and the departure that remains is stated in the design notes.
     - quad density run, recorded in the design notes
   * - 17
     - The noise figure estimate misses its stretch row, because the
       folding sinks' noise is above the pair's.
     - low
     - None for the circuit. The sinks' degeneration is bounded by the
       fold-node headroom at ss_cold. The estimate itself was taken at the
       IF, and row 18 moved it to f_RF, where the row is met.
     - nf_dsb, printed at every corner

Review of the drawn core, the model and the plan for the drawn blocks
----------------------------------------------------------------------

The drawn core, the model and the datasheet were read and run again, and
the plan for drawing the other five blocks was read against the built
project and the sign-off command's manual. Rows 18 to 22 come from the
first reading and rows 23 to 27 from the second. Rows 18 and 21 were
covered by the characterisation of the drawn macro.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The noise bench takes .noise at 10 MHz with the quad frozen, where
       the folding sinks' 1/f noise dominates. In the switching mixer the
       quad moves fold-node noise at 10 MHz to f_LO plus and minus 10 MHz.
       Evaluated at 2.41 GHz, the same estimate reads about 10.7 dB
       against 14.7 dB printed.
     - medium
     - The noise bench refers the circuit noise to the input with the
       frozen .noise at f_RF in both states (nf_dsb_db) and prints the
       10 MHz figure beside it as an upper bound (nf_dsb_if_db). In a
       transient of the whole mixer, 10 uA at 10 MHz into fold_p leaves
       2.5 uV at the IF, 74.6 dB under the frozen transfer, while the same
       current at f_LO + 10 MHz arrives 5.1 dB under it, as 2/pi and the
       fold node's share predict. The datasheet states what the estimate
       leaves out.
     - nf_dsb at every corner (1b47fbf), and make injection, recorded in the
       design notes (2a6600c)
   * - 19
     - xbias.xm_sink_rf kept 17 mV of Vds - Vdsat at ss, 85 C, 1.62 V, and
       xcmfb.xt2 25 mV at ff, 85 C, 1.62 V.
     - medium
     - xm_sink_rf hangs from vbn_cm at a third of vbn's density, the CMFB
       tails and their diode moved to l = 0.5, and xr_headroom was
       resized on the width-specific model. Every current source keeps
       53 mV or more at the three corners and five crossings.
     - make crossings on the extracted blocks, saturation table of
       crossings/report.md (53 mV for xm_sink_rf at ss, 85 C, 1.62 V and
       56 mV for the tails at ss, -40 C, 1.62 V with low resistors)
   * - 20
     - ronquad_core.toml stayed SIGNOFF OPEN, because its row's bench held
       five undrawn blocks, and its pending row blamed the sign-off command.
     - medium
     - Every block is drawn, each has its own configuration of kind analog
       with one row, and every configuration lists every leaf with its
       layout. The pending row is gone.
     - SIGNOFF PASS of every configuration in .ci/run
   * - 21
     - The model's IIP3 has never been compared with a two-tone transistor
       run, which differs from it by up to 1.5 dB.
     - low
     - make records_two_tone runs a two-tone transistor run of the drawn
       macro at the three corners beside the model's IIP3, and the
       datasheet gives both with their difference and its cause.
     - records/two_tone_transistors.csv (045bf6b), datasheet
   * - 22
     - ref_startup at ss_cold had grown from 73 ns to 218 ns and set most of
       the 249 ns wake-up there.
     - low
     - The bias woke with vcm_rf clamped to vdd, so vbp collapsed and the
       charge of a triode mirror device disturbed vbn. vcm_rf is now
       clamped to vss in power-down behind a switch in the pair replica.
       The restart from a pd release at ss_cold is 130 ns with every block
       extracted (.ci/run). The row's worst case at ss_cold is now the
       100 ns supply ramp, at 237 ns, so the row itself is not nearer
       100 ns, and the design notes say what was seen.
     - ref_startup and wakeup at every corner, and the restart_ns figure
       that the startup bench prints
   * - 23
     - benches/startup.sp read its currents from device probes, which vanish
       from an extracted netlist, so ref_startup could not run on the
       drawn reference.
     - high
     - The reference current is read from the drop across xr_deg, scaled
       by a bench copy of the resistor, and the start-up branch has a
       supply pin of its own (vdd_start) with a meter source in the bench.
     - ref_startup and startup_branch on the extracted reference, in
       ronquad.toml and ronquad_ref.toml
   * - 24
     - cut_startup and tail_copy_full_width patched schematics only, so
       once the blocks were drawn signoff would simulate the unpatched
       extraction and miss both faults.
     - high
     - Each patch changes the block's layout script as well as its
       schematic, and its fault entry rebuilds the layouts with make
       layout.
     - faults check of ronquad.toml in .ci/run
   * - 25
     - Five more configurations run one after another would take CI past
       30 minutes.
     - medium
     - make check starts the configurations longest first, ronquad.toml
       first, within nproc ngspice processes, prints each verdict and
       fails if any fails. The transient decks use the KLU solver, which
       runs the extracted blocks 1.5 times faster.
     - .ci/run on fresh clones, 27 min 13 s and 109 CPU-minutes on
       ad6cfac and 32 min 0 s and 128 CPU-minutes on 40a648b, then
       15 min 47 s and 67.6 CPU-minutes on 1676b3d after the changes of
       rows 33 and 42
   * - 26
     - Magic extracts each res_high_po as its width-specific model, while
       the schematics named the generic model, some at widths that no
       generator draws.
     - medium
     - Every resistor is at a generator width and the schematics name the
       width-specific model. In the combined library that signoff
       simulates, each width-specific model is the generic model at its
       generator width, so the two give the same value. The kit's older
       ngspice library fits each width on its own, and there the 0.35 um
       strips read 12 to 13% above the generic model and the 0.69 um ties
       4.8% (make passives at tt on c39725f). Only the three resistors at
       1 um needed new lengths. signoff extract matches every block.
     - LVS of every block, make passives, and make support_gain (the
       support blocks as schematics against every block extracted at tt)
   * - 27
     - xm_p2 of the reference has its body on source_b and xm_p1 on vdd, so
       one shared n-well would either fail LVS or short source_b to vdd.
     - medium
     - xm_p2 sits in its own n-well on source_b with its own tap ring and
       edge dummies, beside xm_p1's vdd well.
     - LVS of ronquad_ref, and ref_startup

Review of the plan for the quadrature mode
------------------------------------------

The plan for ronquad_iq was read against the built project, and the linear
LO path was worked through by a Fourier series of the bench LO, the LO
coupling network, a 500 ohm and 133 fF polyphase network and 45 fF of
quad gates a side. The rows below were built into ronquad_iq, whose two
new cells, ronquad_lopp and ronquad_lobuf, are simulated as schematics
with the six drawn blocks extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - A one-stage RC polyphase network gives every harmonic of the square
       LO the same 90 degrees, where a quarter-period delay needs 270 for
       the third. The I and Q zero crossings come out about 58 degrees
       apart and the image rejection 13 to 21 dB against 30 dB.
     - high
     - Two RC low-pass poles (500 ohm with 100 fF, then 1 kohm with
       51 fF) shape the LO toward a sine before a one-stage network of
       2 kohm and 32.8 fF, and limiting buffers restore the swing. A
       Fourier estimate showed the loaded ladder leaving about 7 degrees
       at the RC corners, so each buffer path adds an AC-coupled pair and
       three inverters that are alike in I and Q.
     - iq_lo_phase at every corner and in 30 samples, and iq_irr at every
       corner (.ci/run, README results)
   * - 29
     - omega RC spreads from about 0.76 at ff_hot to 1.28 at ss_cold, so
       the network's outputs differ by up to 2.4 dB and the two paths by
       0.6 to 2.2 dB of gain.
     - high
     - Limiting buffers are the baseline, and the LO path bench prints
       each path's gate amplitude at every corner.
     - iq_lo_ratio at every corner and in 30 samples, iq_gain_i,
       iq_gain_q and iq_irr at every corner (.ci/run, README results)
   * - 30
     - Without buffers the network loads lg down to 0.72 V peak-to-peak at
       ff_hot, and the Q path's gain falls to about 7.4 dB.
     - high
     - Buffers at the baseline and both paths judged at every corner. The
       drawn RF coupling network drives both pairs unchanged, since the
       lowest path gain keeps over 2 dB of margin without the larger
       coupling.
     - iq_gain_i and iq_gain_q at every corner (.ci/run, README results)
   * - 31
     - Two cores, two CMFB amplifiers and the shared bias take about
       9.5 mW at tt, and four buffer outputs add about 1.6 mW, over a
       10 mW row.
     - medium
     - iq_power at most 12 mW, with the buffers AC-coupled and tied to
       vcm_lo. The LO path takes about 1.9 mW at tt (design notes).
     - iq_power (.ci/run, README results)
   * - 32
     - Two runs for each image-rejection figure, over three corners and 30
       samples, cost 240 to 300 CPU-minutes.
     - medium
     - One run with the wanted tone, and the image rejection from the
       positive and negative IF bins of DFT(I) + j DFT(Q). The script's
       tests use synthetic I and Q with a known 1 dB and 5 degree error in
       both sign orders. The deck starts the LO from its mean and reads
       one IF cycle after 50 ns of settling.
     - tests/irr.test and tests/lo_quad.test in make test, and the
       configuration's CPU time in the README

Review of every block drawn
---------------------------

The project with every block drawn was read and run on a fresh clone
(.ci/run timed, the six extracted netlists read against their schematics,
the resistor models compared by an operating point, and the start-up
after a pd release at ss_cold read node by node).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - CI took 1768 s of its 30 minutes and 115 CPU-minutes, with no room
       for the macro. The critical path was ronquad.toml, whose fault
       reruns take the model bench three times in series, and the model
       bench ran its six decks one after another.
     - high
     - The model bench runs the whole mixer's deck beside its five block
       decks. The wakeup deck caps the step at 40 ps, which left wake_ns
       the same at every corner. The gain decks were first moved to 40 ps
       on a DFT that read a 2.41 GHz pin tone 0.15 dB low. With the DFT
       corrected, 40 ps reads the gain 0.12 dB low and 20 ps 0.03 dB low,
       so they returned to 10 ps. Settling stays at 200 ns, because 100 ns
       read the gain 1.74 dB low at ss_cold (design notes).
     - .ci/run on a fresh clone of 1b47fbf with the macro's configuration:
       24 min 58 s and 97.0 CPU-minutes on 8 cores, against 1768 s and
       115 CPU-minutes on 9b9a767 without it
   * - 34
     - The review table said that the generic and the width-specific
       res_high_po models agree at the generator widths, and several
       sizing comments were taken to be stale.
     - medium
     - The statement holds for the combined library that signoff
       simulates and fails for the kit's older ngspice library, which the
       failing case had used (row 26). The sizing comments now give the
       simulated values, and the tie time constants are 15.6 ns.
     - make passives, which prints every resistor on both libraries
   * - 35
     - The check of the schematic against the extracted gain at tt
       compared a core schematic that carries no wiring since the core
       was drawn, so its 0.61 dB was the core's own fold wiring.
     - low
     - The check now holds the five support blocks as schematics against
       every block extracted, within 0.3 dB.
     - make support_gain, 12.223 against 12.194 dB at tt (cd2c264), and
       the macro's typical gain beside the core's in the README
   * - 36
     - A two-tone transistor run differs from the model's IIP3 by about
       2 dB at ff_hot and 1.5 dB the other way at tt and ss_cold.
     - low
     - The two-tone transistor record of the macro at three corners,
       with the model's error and its cause in the datasheet. Frozen and
       switching two-tone runs place the cause outside the fit: the DC
       sweep leaves out the fold node's capacitance and sees the IF swing
       at the frozen gain. The fit was left as it is.
     - records/two_tone_transistors.csv (045bf6b), the design notes' cause
       runs (9f779b7), datasheet
   * - 37
     - The datasheet's curves were recorded before the five support blocks
       were drawn and before the saturation repair.
     - medium
     - Every record was made again with make records on a commit that
       holds the macro, the transistor records on the macro's whole
       extraction, and make datasheet redrew every plot.
     - records/README.md, make records on 66ecc87 and 045bf6b
   * - 38
     - ref_startup reads the drop across xr_deg, which rings until about
       160 ns at ss_cold while vbn has settled by 80 ns.
     - low
     - None needed, because the figure is conservative.
     - ref_startup

Review of the budgets for the macro, its characterisation and the quadrature mode
---------------------------------------------------------------------------------

The budgets for the work after every block was drawn were recomputed by
reading and calculation. The plan was changed for each row but the last,
which a run showed to be wrong.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - Running the model bench's decks side by side and a 20 ps step cap
       were expected to fall short of a 20-minute CI, since a 20 ps cap
       was estimated to move the gain by about 0.028 dB.
     - high
     - No intermediate 20-minute gate. The first measurement showed
       20 ps and 40 ps within 0.007 dB of 10 ps, but its DFT read the
       2.41 GHz pin tone low. Corrected, 20 ps reads the gain 0.03 dB low
       and 40 ps 0.12 dB low, as the review expected, so the gain decks
       keep 10 ps and the wakeup deck 40 ps. CI with the macro is to stay
       under 30 minutes and 130 CPU-minutes.
     - .ci/run on a fresh clone of 1b47fbf: 24 min 58 s and 97.0
       CPU-minutes on 8 cores
   * - 40
     - A planted slip aimed at the image rejection would rerun a two-mixer
       transient at three corners on one core.
     - high
     - A row on a bench of the LO path alone, at which the slip in
       ronquad_lopp is aimed. Its effect on the image rejection was run
       once outside CI (design notes, "Planted slip's effect on the image
       rejection").
     - iq_lo_phase and the fault swapped_polyphase_arm of
       signoff/ronquad_iq.toml (.ci/run, README planted faults)
   * - 41
     - 30 mismatch samples of the two-mixer transient cost about 86
       CPU-minutes, not 50.
     - high
     - The whole circuit's image rejection over mismatch is a make records
       target, and CI holds the LO path's phase and amplitude over 30
       samples.
     - iq_lo_phase_samples and iq_lo_ratio_samples in CI, and
       records/irr_mismatch.csv (make records_iq)
   * - 42
     - make check started every configuration at once, about ten ngspice
       runs, which on 2 cores would give each a fifth of a core and bring
       the wakeup run near its time-out.
     - medium
     - make check (signoff/check.tcl) takes its slots from nproc, counts
       two ngspice processes for each job of a configuration that holds
       the model bench, starts ronquad.toml first, and starts each next
       configuration, longest first, only when its processes fit.
       ronquad.toml took three quarters of the slots until the quadrature
       configuration came, and half since, because its faults run on one
       core while the slots that it holds wait.
     - .ci/run on fresh clones of 1676b3d and c201b9d on 8 cores, whose logs
       show each configuration started as slots freed; a machine of 2
       cores was not tried
   * - 43
     - A configuration with no locked limits file of its own was thought
       to fail the lock check.
     - none
     - None, since the lock check passes such a configuration with a note.
     - the lock check of signoff/ronquad_iq.toml, which passes with the
       note that its limits are its own (.ci/run)
