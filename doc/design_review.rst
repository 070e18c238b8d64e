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
       pulls it down through a 5 V level shifter. The supply ramps, first
       left out, were later run and fixed with a supply monitor (DR3,
       continued, in section 2).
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
     - A shorter threshold resistor and larger input devices. In the CI
       run of a clean clone of commit 49d616f the trip lay 195 mV to
       248 mV below VDD over 30 samples at the three corners (schematic).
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
     - The equalizer's output floor was lowered (fold nodes at 0.2 V to
       0.3 V), so SD stays within 0.6 mV of K down to a 20 mV cathode at
       fast (DC sweep of the core, schematic, outside the benches). The
       return mirror and the amplifier's output mirror are wider, and a
       held trickle (section 4) lifts G for a small sustained shortfall.
       Both fault bench cases are met at every corner: the drag is flagged
       within 32.2 us, 31.2 us and 36.2 us of the sink falling 6 % low and
       a 10 % shortfall within 40.5 us, 32.5 us and 57.5 us at tt, slow
       and fast (CI run of a clean clone of commit 64080bc, schematic with
       the extracted array).
     - own rows ``fault_drag`` and ``fault_shortfall`` on both ranges at
       every corner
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
     - The stalls were the solver's (see the supply ramp failure note), and
       VDD and the logic rail are now ramped with EN low and high. With EN
       high the sink first reached 128 % to 164 % of the setting while VDD
       passed 2.5 V. A supply monitor (``cindr_uvlo``) now holds REL low
       until VDD can run the loop. At tt, slow and fast the peak after
       release is 104 %, 103 % and 106 % of the setting with EN high
       through the ramps (supplies bench), and 100 %, 99.4 % and 101 % at
       the first enable after a VDD ramp with EN low (power-up bench). The
       sink stays at or under 0.83 uA while held, and FAULT stays low (CI
       run of a clean clone of commit 64080bc, schematic with the
       extracted array). Slow VDD ramps with EN high are DR17.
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
       which the run confirmed: 66.6 deg of equalizer margin there, with
       the loop broken at the OTA output (DR19), in the CI run of commit
       49d616f (schematic with the extracted array).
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
  sense unit in the core, and the stability bench broke the equalizer loop
  there. Its OTA, sense cascode and keep-alive are now subcircuits of their
  own, so that the bench can break the loop at the OTA output instead
  (DR19).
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
  so that its loop stays closed until release (since DR15, 0.5 uA at all
  times and 2 uA more while REL is low). Without it, the first enable
  after a VDD ramp overshot by 84 % on 50 mA. The equalizer gained a REL
  input for it.
- The amplifier has a held trickle: its own comparator (a replica of the
  output node since DR18) flags an error above about 3 %, a 3.6 pF ramp
  times it, and after roughly 10 us a fixed 10 uA joins the upward slew
  help. A 10 % shortfall on 10 mA at fast now latches
  the fault, which the first trickle, acting at once, did only at the cost
  of ``settle_time`` (``fault_shortfall``, ``settle_time``).
- A supply monitor, ``cindr_uvlo``, holds REL low at the top level until VDD
  exceeds about 2.1 V (about 2.4 V since DR16). It takes the sink's peak
  during a VDD ramp with EN high from 128 % to 164 % down to 103 % to 106 %
  (``supplies_peak``; see
  the failure note on the power-up overshoot).
- Rpd is about 159 kOhm instead of 167 kOhm, and the detector's threshold
  resistor about 245 kOhm instead of 270 kOhm, so that both hold their rows
  with the passives crossed against the devices (``pulldown_rpd``,
  ``detect_trip``, make crossed).

Five of these, the range steering, the downward help's gain, the
keep-alive, the held trickle and the supply monitor, change block ports,
the slew help or the block list, so they change the architecture. They were
reviewed in turn, and section 5 gives the findings.

5. Review of the later changes
==============================

The later changes were read against the specification and the plan, and
each fault below was confirmed by a run on the schematic with the extracted
array. The standby current and the crossed-corner margin come from runs
outside the project's benches. The fix column gives each fix as built. The
figures in the last column come from the CI run of a clean clone of commit
49d616f on the schematic with the extracted array, at tt, slow and fast,
unless an item says otherwise, and the datasheet (section 5.2) gives them
in full.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR15
     - Recovery bench on 10 mA (1 uH, cathode at 1.0 V): after the 4 us
       supply sag the sink peaks at 15 to 18 times its setting (166 mA at
       tt, 178 mA at slow, 146 mA at fast). At fast it then cycles between
       0 mA and 21.7 mA every 2.75 us or so with FAULT low. The downward
       help's reference is a quarter of its 50 mA value, and once it pulls
       G to 0 V the sense unit carries nothing, the equalizer loop opens
       and SD returns 0.7 V below K.
     - unsafe
     - The downward help compares 15 x I1 on 10 mA and 3 x I1 on 50 mA
       with a fixed 7.5 uA, so it is as fast and as strong on both ranges
       (3.75 mA at most). It reaches G through a 300/1 um diode of the
       array's device type, a floor near the array threshold (about 0.6 V
       at fast), so the sense unit is never turned off. Two PMOS diodes clamp
       A about two thresholds below VDD, and a quarter of the clamp current
       goes into R to start the help at once. The keep-alive sinks 0.5 uA
       through the sense cascode at all times, matched by 0.5 uA into A,
       and 2 uA more while REL is low (failure note on recovery on the
       10 mA range).
     - Recovery bench on both ranges at every corner. ``recovery_hold``
       1.56 %, 3.93 % and 3.19 %, so the cycling is gone. On 10 mA the peak
       after the sag is 1.29 %, 5.22 % and 3.11 % and the error 2 us after
       a short 0.75 %, 3.94 % and 2.93 %. The peak while the supply is
       still returning is judged by no row (datasheet, section 5.2).
   * - DR16
     - tt, 50 mA, VDD dipping from 3.6 V to 1.2 V for 2 us or to 1.8 V for
       5 us: NOK never rises, and on the return the sink reaches 122 mA and
       79 mA, with the cathode at 4.4 V. The monitor needs 7 us to 15 us to
       raise NOK, because about 600 um2 of gate on one node discharges
       through a small diode.
     - unsafe
     - The comparator has a gain of 5 with short devices, about 70 um2 of
       gate on its input node, and falls in 10 ns to 29 ns. A 1.25 pF MIM
       capacitor holds NOK for 2.6 us (fast) to 7.1 us (slow) after VDD is
       back. The thresholds were raised to near 2.39 V to 2.44 V rising and
       2.23 V to 2.34 V falling, because with a gain of 10 the falling
       threshold was 1.96 V at fast, below the 2.0 V at which the loop
       loses its setting, and the 2.0 V dips returned the sink at up to
       139 % of 50 mA (failure note on the slow monitor fall). These
       monitor figures come from runs of the monitor alone, outside the
       project's benches.
     - Dips bench, 12 dips of 1 us, 2 us and 6 us to 1.2 V and 2.0 V on
       both ranges. Every dip raised NOK. ``dip_peak`` 101 %, 102 % and
       103 % of the setting, ``dip_fault`` 0 at every corner.
   * - DR17
     - slow, logic rail and EN high, VDD ramped in 30 us: the detector
       reads the gate near a low VDD as a loss of regulation, the timer
       counts it and FAULT latches at 10.5 us, with VDD at 0.77 V. Any
       ramp slower than about 16 us at slow or 36 us at tt does the same.
     - blocks the sink until reset
     - LOR reaches the timer through a kit ``and2b`` cell with NOK on its
       inverted input, so the count stays clear while VDD is low and
       through the monitor's hold. The model gates its LOR with its own
       supply monitor (VDD_ON 2.432 V and VDD_OFF 2.261 V from the model
       bench at tt).
     - Supplies bench with 100 us VDD ramps, EN high and low:
       ``supplies_off`` 0.35, 0.33 and 0.58 uA, ``supplies_peak`` 100 %,
       103 % and 105 %, ``supplies_fault`` 0. The logic bench checks the
       model through a slow ramp and three VDD drops (67 checks, 0 failed).
       The 1 ms ramps of ``make ramps`` run outside CI (datasheet, section
       5.2).
   * - DR18
     - DC probe of the amplifier at balance, 30 samples, 10 mA: the
       trickle starts at a drop of 1.5 % to 6.8 % at tt and 4.1 % to 9.1 %
       at fast. Three samples at fast start it only at 6.5 % to 6.8 %, and
       without the trickle a 6 % shortfall takes 150 us to 190 us to reach
       the trip. The comparator devices are 8 um2 to 16 um2.
     - blocks a row
     - The comparator is a replica of the output node: six units of XMP2
       (240 um2) against sixteen long NMOS units fed from NI (640 um2), so
       its trip follows balance. Resizing the old comparator alone left the
       10 mA trip at 6.68 % at fast (failure note on the trickle
       threshold). The ratio of the NMOS units to the amplifier's own is
       set by W/L and centred by simulation, not by whole units.
     - Trickle bench (mirror and amplifier alone, schematic):
       ``trickle_trip`` 3.30 %, 2.94 % and 3.39 %, every sample of both
       ranges between 1.42 % and 3.39 %. The fault bench's 6.5 % shortfall
       on 10 mA is flagged within 42.5 us, 34.5 us and 59.5 us, the worst
       case of ``fault_shortfall``.
   * - DR19
     - The stability bench broke the equalizer loop at its sense input.
       The cathode input, through the regulation loop and the LED, closed
       a second path, so the bench read T = A / (1 - A Q), which starts
       near -180 degrees at 14 dB to 36 dB and is 1/Q, not a loop gain.
     - method
     - The loop is broken at the OTA output, between the OTA and the sense
       cascode gate, which both paths share. The datasheet's loop-gain
       section is rewritten from the new break.
     - ``pm_equalizer`` 58.2, 64.7 and 54.3 degrees and
       ``pm_equalizer_slow_5v5`` 66.6 degrees. The lowest gain at 10 Hz at
       tt is 76.9 dB.
   * - DR20
     - tt, 50 mA, IREF on, EN low: the sink draws 750 uA from VDD against
       338 uA enabled, 703 uA of it in the amplifier, which sits at full
       error with the gate clamped and no sense current.
     - costs the product
     - While REL is low the range units of the copy are off at their source
       switches, a shunt beside the common-gate input (XMCS) takes five
       parts in six of what is left at A, and the 3 B Ib source is off, so
       the amplifier idles near balance (failure note on the standby
       current). A 1 uA output of the reference mirror (IBPD) keeps the
       pull-down's return mirror biased in standby, which took the slow
       10 mA wake-up from 2.13 us to 1.43 us (failure note on the slow
       wake-up). Removing IREF puts the sink in sleep.
     - Standby bench: ``standby`` 136, 132 and 142 uA, ``sleep`` 4.28,
       2.23 and 8.71 uA, ``sleep_off`` at most 0.31 uA, ``sleep_fault`` 0,
       ``wake_settle`` 1.02, 1.43 and 1.05 us, ``wake_overshoot`` at most
       8.55 %. ``settle_time`` 1.58, 1.90 and 1.96 us.
   * - DR21
     - ``make crossed`` runs no settling bench, and at ff, 2.7 V and 85 C
       the 50 mA step at a 0.4 V cathode settled within a few nanoseconds
       of 2 us. The 10 mA range reads about 1.4 % higher at 5.5 V than at
       2.7 V at both temperature ends, most of the stretch row's miss.
     - costs margin
     - The settling margin at low VDD is recovered (DR30). The supply
       sensitivity of the 10 mA range stays open.
     - ``settle_time_crossed`` and ``settle_overshoot_crossed`` for the
       settling, and the stretch rows once the supply sensitivity is
       removed.

6. Review of the states-and-transitions landing
===============================================

The landing that added standby and sleep, the fast supply monitor, the
10 mA recovery, the trickle's replica comparator and the equalizer's new
break point was read block by block, with its waveforms at tt, slow and
fast, and cases outside the project's benches were run on the schematic
with the extracted array. Every finding below comes from what the gate G
does far from balance, apart from DR27 to DR29, which a hunt for faults
between the changed parts found. The figures in the last column come from
the CI run of a clean clone of commit 2e16ee0 (schematic with the
extracted array, tt, slow and fast) unless an item says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR22
     - Settling bench at fast, 10 mA, 0.41 V cathode, 10 nH: the cathode
       idles at 5.36 V between pulses, the gate needs 0.6 us to climb from
       0 V to the array's threshold, and the cathode then falls at about
       7 V/us with the sink below its setting, because SD has not met K.
       The step settled in 1.96 us (1.90 us at slow). At ff, 2.7 V and
       85 C with 330 nH the 50 mA step to 0.4 V took 2.10 us.
     - blocks a row at a crossing
     - The equalizer's OTA has a slew boost: once SD sits about 70 mV
       above or below K, the excess of the input pair over its fold sink
       (at most 4 uA) is copied onto the output, so SD follows a cathode
       that falls at 10 V/us. A gate level below the array's threshold
       while REL is low was built (eight array units with their gate
       0.55 V above G) and withdrawn, because its weak hold let G move
       when the amplifier's idle current changed, and the array's
       gate-to-drain capacitance turned that into 1.7 uA to 1.9 uA of pin
       current (failure note on the standby gate level). G still starts
       from 0 V. This item stays open.
     - ``settle_time`` 1.57, 1.55 and 1.81 us, overshoot at most 1.78 %
       (CI run of commit 19105d3). The project's target of 1.6 us (a goal
       in ``signoff/cindr.toml``) is missed and listed in
       ``signoff/pending``. ``make crossed`` runs the settling bench
       (datasheet, section 5.4).
   * - DR23
     - LED supply sagging 1.2 V for 4 us and returning over 1 us, 1 uH,
       cathode at 1.0 V: the loop winds G up to VDD during the sag, and
       while the supply returns the 10 mA sink rises to 79 mA to 96 mA and
       the 50 mA sink to 107 mA to 111 mA. ``recovery_sag_peak``, judged
       from the end of the return edge, misses it.
     - unsafe
     - A wind-up bound in the amplifier. A replica of the array unit (1/32
       of its W/L, at twice 1/32 of the setting) sets VB, the gate the
       array needs near the compliance edge. A comparator opens the
       source switches of the output mirror and the upward help while G
       is above VB, and a 90 uA sink holds G there against the charge the
       returning cathode couples in. Once the held trickle starts (about
       5 us of sustained error) the bound lets go, so a real loss of
       regulation still reaches the detector's trip. The A clamp's
       current also empties N1 at twenty times the excess, so the downward
       help starts without waiting for N1 to decay. Three attempts are
       recorded in the failure notes on the bound's steering, its release
       and the help's latency.
     - Own row ``recovery_return_peak`` 217 %, 257 % and 179 % (10 mA; 148 %, 156 % and 143 % on 50 mA), missed and listed in
       ``signoff/pending``: node A must still fall about 1.3 V to its
       clamp before the help starts. ``fault_drag`` 32.1, 30.1 and 35.0 us and
       ``fault_shortfall`` 38.5, 29.5 and 55.5 us stay met.
   * - DR24
     - Recovery bench, 50 mA, 4 us cathode short: at release the cathode
       flies to 8.0 V, 6.6 V and 8.7 V and G follows through the array's
       gate-drain capacitance to 3.98 V, 3.08 V and 5.83 V, past the 5.5 V
       gate rating at fast.
     - overstress
     - The wind-up bound keeps G near VB during the short, so the coupled
       rise starts from about 2 V. A ceiling (XGC, a 200/1 PMOS on G with
       its gate one reference drop below VDD) takes what still comes near
       VDD. The ceiling alone, with G wound to VDD, left G at 5.83 V at
       fast, because it carries only tens to hundreds of microamperes just
       above VDD.
     - Own rows ``recovery_gate_peak`` 2.64, 2.52 and 2.80 V and
       ``dip_gate_peak`` 2.08, 1.70 and 2.17 V, at most 5.5 V. The recovery bench also prints G - VDD
       (``gate_over_vdd_mv``), at most -176 mV, so G stayed below VDD.
   * - DR25
     - At release of the 50 mA short the 1 uH wiring carries the LED's own
       short-circuit current, about 430 mA at fast, which is continuous. A
       sink that refused it would take the 1 nF cathode to about 13 V.
     - out of reach, by analysis
     - None within the specification's wiring. ``recovery_peak`` carries
       its three records (``out_of_reach``): downward help of gain 100
       and 500, and a study with the gate bounded during the short.
     - ``recovery_peak`` 388 % at fast (760 % before the bound), listed in ``signoff/pending``.
   * - DR26
     - 50 mA, 1 uH, cathode shorted through 0.1 Ohm for 44 us and released
       after FAULT latched: the clamp holds G at 0 V, nothing takes the
       stored current, and K reaches 14.1 V to 14.7 V and stays above
       13.8 V until the next reset.
     - overstress
     - A drain clamp, ``cindr_kclamp``: three stacked diodes, each four
       0.42/20 PMOS run near their zero-temperature-coefficient current,
       feed a 6 MOhm resistor, and above about 8.3 V on K a PMOS mirror
       with a gain of 300 drives G, so the array absorbs the current
       with the fault latched. It puts 10 mA into G at K = 8.27 V to
       8.40 V and 14 mA to 21 mA at 9 V, against the 2.5 mA to 6.3 mA of
       the gate clamp, and leaks 45 nA to 65 nA at K = 5.5 V (DC runs of
       the blocks alone, schematic, outside the benches). An NMOS
       diode keeps its output drain from forward-biasing into its well
       on K (failure note on the cathode clamp's well).
     - Own rows ``fault_release_cathode_peak`` 10.05, 10.32 and 9.77 V
       and ``recovery_cathode_peak`` 8.14, 8.30 and 8.25 V, below 10.5 V. The unpowered
       rows stay met (peak at most 0.024 mA, settled 0.085 uA at fast).
   * - DR27
     - 50 mA, IREF opened for 10 us with EN high: the sink drifts at
       0.2 mA to 3 mA with no reference and FAULT stays low, because the
       detector's bias comes from IREF.
     - unsafe
     - Open. It belongs to the reference path, the next work.
     - none yet
   * - DR28
     - DC at balance over nine corners: the keep-alive returns 430 nA to
       479 nA into A while it takes 446 nA to 535 nA from SD, so the
       10 mA sink reads up to 0.72 % low.
     - costs accuracy
     - Open. It belongs to the reference path, the next work.
     - ``accuracy_10ma_stretch``, once fixed
   * - DR29
     - RANGE changed from 50 mA to 10 mA with EN high: the sink dips to
       4.1 mA, 0.015 mA and 7.3 mA and settles in 1.77 us, 2.17 us and
       1.72 us. The pin's rule allows RANGE changes only with EN low.
     - outside the pin's rule
     - The datasheet gives the figures beside the pin's rule.
     - Datasheet, section 3.2: on the circuit of commit 2e16ee0, before
       the gain change of DR30, the sink fell to 0.08 mA or less and was
       within 5 % of 10 mA 1.17 us to 1.41 us after the RANGE edge, with
       FAULT low (runs outside CI, with the bench servo moving the LED
       supply, not repeated on the present circuit).
   * - DR30
     - ss and tt at 2.7 V and 85 C: 50 mA to a 0.40 V cathode settles
       in 2.39 us and 2.35 us.
     - blocks a row
     - B raised to 5.5 and 4, help compared at the input's scale.
     - ``settle_time_crossed``
   * - DR31
     - Outside benches: VDDL 1.98 V at ss, 2.7 V, -40 C never released;
       sleep after IREF-less power-up drew far more; longer, higher shorts
       overstressed; near-compliance cathodes cycled unflagged.
     - unsafe
     - Rail above 1.8 V disallowed there; rest stays open.
     - none
