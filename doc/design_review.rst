.. ---------------------------------------------------------------------------
.. design_review.rst  Review findings on the CINDR architecture
.. ---------------------------------------------------------------------------

==========================
CINDR design review record
==========================

1. Findings
===========

The architecture was reviewed before design by reviewers who saw only the
specification and the plan, and each finding was fixed in the plan before
the circuit was drawn up. The table below gives each failing case, its
severity, the fix and the row or run that covers it. Rows named in the last
column are in ``signoff/cindr.toml`` or in the locked limits.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - 50 mA range, slow corner: one PMOS copy of IREG sized for 10 uA runs
       into triode at 50 uA and supplies 8 % to 18 % too little.
     - blocks rows
     - RANGE switches four more PMOS units into the diode and the copy, so
       both run at 10 uA a unit and Vov near 0.4 V.
     - ``function`` at every corner, ``accuracy_50ma``
   * - DR2
     - 10 mA range: the gate resistor's return error is divided only by B,
       and a native foot at 4 V of Vds returns 2.5 % to 6.5 % too much at
       the fast corner.
     - blocks rows
     - B near 4 on 10 mA, and the foot copy held at the foot's own Vds by a
       cascode.
     - ``accuracy_10ma`` at the fast corner, own row ``pulldown_return``
   * - DR3
     - VDD up with the logic rail missing: a VDDL-driven clamp lets the loop
       run the LED and ignore EN.
     - unsafe
     - The clamp gate is pulled up to VDD, and only the logic's release
       pulls it down through a 5 V level shifter.
     - own row ``supplies_off``: VDD up with the rail at 0 V (EN low and
       high) and floating (EN high)
   * - DR4
     - Fast corner, 50 mA, a 4 us cathode short: the gate winds up to VDD
       and only Ib pulls it back, so the LED takes about 0.3 A for tens of
       microseconds after release.
     - unsafe
     - Slew help in both directions, and Ib at 15 % of IREG switched with
       RANGE.
     - own rows ``recovery_peak`` and ``recovery_back``
   * - DR5
     - 10 mA range, slow corner: slew help that stops 40 ns late gives about
       60 % overshoot.
     - costs margin
     - Slew help grows with the error, is off inside the 15 % band and
       scales with RANGE, with a pull-down twin.
     - ``settle_time``, ``settle_overshoot``
   * - DR6
     - Unpowered at ff and 85 C: the array conducts about 1.4 uA at a
       0.25 V gate, and the gate is still discharging when the ramp ends.
     - minor
     - Settled current read after a 50 us hold at 5.5 V.
     - ``unpowered_peak``, ``unpowered_settled``
   * - DR7
     - Unpowered ramp to 5.5 V: the equalizer's K-side PMOS gate sees 5.5 V,
       exactly its rating.
     - costs all margin
     - 5 V NMOS pass devices with gates on VDD feed both equalizer inputs.
     - ``unpowered_gate_stress``, worst device printed by the bench
   * - DR8
     - Fast corner, 10 mA: the sense cascode's p-well junction puts about
       1 pF on SD and its pole near 40 MHz.
     - minor
     - The p-well is counted in the capacitance at SD, and the equalizer
       crosses over near 7 MHz.
     - ``pm_equalizer`` at every corner
   * - DR9
     - ``accuracy_10ma`` with 30 samples: the first budget reached a sigma of
       1.4 % and a worst sample of 5.5 % to 6.5 %.
     - costs margin
     - Unit cell 8/5 um, mirrors sized for 5 V matching, worst sample
       budgeted at 3 sigma.
     - ``accuracy_10ma``, and the ``montecarlo`` make target (300 samples)
   * - DR10
     - A collapsed array written ``m=1000`` draws one mismatch sample for all
       units.
     - minor
     - Every collapsed copy carries ``mult`` equal to ``m``.
     - own stretch rows ``accuracy_10ma_sigma`` and ``accuracy_50ma_sigma``

2. Review of the first circuit
==============================

The first whole circuit was read block by block and run outside its benches
at tt, slow and fast, and the cases below were found. Each was then run on
its own bench, fixed at its cause where a fix was found, and kept as a row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR11
     - The detector tripped 372 mV below VDD at tt and 403 mV at slow,
       against the 300 mV of the specification.
     - off the specification
     - A shorter threshold resistor and larger input devices. The trip now
       lies 221 mV to 277 mV below VDD over 30 samples at every corner.
     - ``detect`` bench, own row ``detect_trip`` (30 samples)
   * - DR12
     - A 4 us sag of the LED supply at 50 mA winds the gate up to VDD, and
       the current rose to 3.3 times the setting when the supply returned.
     - unsafe
     - The downward slew help's gain rose from 100 to 500, which brings G
       back before the cathode does. The peak after a cathode short stays
       open, because it is the LED's own short-circuit current stored in
       the wiring.
     - own rows ``recovery_sag_peak``, ``recovery_sag_back``; listed miss
       ``recovery_peak``
   * - DR13
     - At fast on 10 mA a cathode dragged below compliance took the sink to
       3.8 mA with FAULT low, because SD stayed above K. On 50 mA the return
       mirror lost its headroom short of the trip.
     - unsafe
     - The equalizer's fold nodes sit lower, so SD follows K to 20 mV. The
       return mirror and the amplifier's output mirror are wider. A capped
       trickle that lifted G for errors above 2.25 % broke the settling
       time and was removed, so a 10 % shortfall at fast is still flagged
       too late.
     - own rows ``fault_drag`` and ``fault_shortfall`` on both ranges at
       every corner; ``fault_shortfall`` is a listed miss
   * - DR14
     - RANGE falling 1 us before EN left a current tail from the mirror's
       floating range units, and the 10 mA step settled in 2.36 us at fast.
     - blocks a row
     - The range units always conduct and RANGE steers their drains, in the
       mirror and in the amplifier's copies. The range level shifter has a
       real pull-up.
     - ``settle_time`` and ``settle_overshoot``, RANGE changed 1 us before
       every enable edge
   * - DR3
     - The supply ramps were never run, because the runs stalled.
     - unsafe
     - The stalls were the solver's (see the supply ramp failure note). VDD
       ramped with EN low and high, and the logic rail ramped with EN low
       and high, now run. With EN high the sink reaches 128 % to 164 % of
       the setting while VDD passes 2.5 V, below the operating range, which
       is a listed miss.
     - own rows ``powerup_off``, ``powerup_peak``, ``powerup_fault``,
       ``supplies_off``, ``supplies_peak``, ``supplies_fault``

3. Cases from a second review of the plan
=========================================

Three cases were found by reading the plan and the specification. The
second and third held when they were run. The first was already handled by
the design, and its run is kept as a row.

.. list-table::
   :header-rows: 1
   :widths: 34 12 34 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The equalizer's NMOS pass devices, gates on VDD, could turn off with
       K at 4.0 V, VDD at 5.5 V, slow process and -40 C, if their bodies
       sat on ground.
     - blocks a row
     - The pass devices sit in isolated p-wells tied to their inner nodes,
       which the run confirmed: 65.5 deg of equalizer margin there.
     - own row ``pm_equalizer_slow_5v5``
   * - Settling was judged only near a 1.0 V cathode. At 0.41 V the 50 mA
       step took 2.39 us at tt.
     - blocks a row
     - B on the 50 mA range rose from 2 to 3, and the amplifier's bias
       halved to keep the quiescent current under its limit.
     - ``settle_time`` at 0.41 V, 1.0 V and VDD - 1.5 V
   * - A sustained shortfall of 10 % at 5.5 V never raised the fault,
       because the gate stalled short of the detector trip.
     - unsafe
     - As DR13: the wider return and output mirrors, and a held trickle
       (section 4) that adds 10 uA into the gate once an error above about
       3 % has lasted about 10 us.
     - own row ``fault_shortfall``

4. Later changes
================

The changes below were made after the review, while the circuit was
brought up.

- The equalizer gained a separate sense input (SDS), joined to SD at the
  sense unit in the core, so that the stability bench can break the
  equalizer loop at a high-impedance node.
- The upward slew help stops at a 30 % error instead of 15 %, and the
  downward help has a gain of 100 instead of a few, both for DR5 on the
  10 mA range at the slow corner (``settle_overshoot``) and, for the
  downward help, DR4 (``recovery_back``).
- The fault timer runs in ngspice as a Verilator model rather than on
  Icarus, because the Icarus co-simulation stalled at random.
- The range units of the mirror and the amplifier always conduct, and RANGE
  steers their drains (DR14). The mirror gained an output, IRNG, that feeds
  the amplifier's range diode, and lost its RANGE input. B is 4 on 10 mA and
  3 on 50 mA, and the amplifier's bias is 5 uA.
- The downward slew help has a gain of 500 (DR12).
- In the drawn array a met3 plate on GND shields the sense drain strap from
  the drain metal, because the extraction coupled it to K by 80 fF and the
  unpowered cathode ramp then drove SD into the sense cascode's well
  junction (``unpowered_*`` rows).
- The equalizer draws 2.5 uA through the sense cascode while REL is low,
  so that its loop stays closed until release. Without it, the first
  enable after a VDD ramp overshot by 84 % on 50 mA. The equalizer gained a
  REL input for it.
- The amplifier has a held trickle: its own comparator flags an error above
  about 3 %, a 3.6 pF ramp times it, and after roughly 10 us a fixed 10 uA
  joins the upward slew help. A 10 % shortfall on 10 mA at fast now latches
  the fault, which the first trickle, acting at once, did only at the cost
  of ``settle_time`` (``fault_shortfall``, ``settle_time``).
- A supply monitor, ``cindr_uvlo``, holds REL low at the top level until VDD
  exceeds about 2.1 V. It takes the sink's peak during a VDD ramp with EN
  high from 128 % to 164 % down to 103 % to 106 % (``supplies_peak``; see
  the failure note on the power-up overshoot).
- Rpd is about 159 kOhm instead of 167 kOhm, and the detector's threshold
  resistor about 245 kOhm instead of 270 kOhm, so that both hold their rows
  with the passives crossed against the devices (``pulldown_rpd``,
  ``detect_trip``, make crossed).

Five of these, the range steering, the downward help's gain, the
keep-alive, the held trickle and the supply monitor, change block ports,
the slew help or the block list, so they change the architecture, and the
specification asks that such work gets the same review as the plan. No such
review has been held for them. Each is covered by the rows named above.
