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
     - None. The sinks' degeneration is bounded by the fold-node headroom
       at ss_cold, and the row stays a listed stretch row.
     - nf_dsb, printed at every corner and listed in signoff/pending
