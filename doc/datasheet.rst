.. ---------------------------------------------------------------------------
.. datasheet.rst  CINDR LED current sink datasheet
.. ---------------------------------------------------------------------------

===============================
CINDR low-side LED current sink
===============================

1. Description
==============

CINDR sinks 10 mA or 50 mA from the cathode of an LED, chosen by the RANGE
pin, for the optical front end of a wearable pulse oximeter. It is built in
SKY130 with the 5 V devices (``g5v0d10v5``) on every node that sees the
supply or the cathode, and it is not trimmed.

A power NFET of 1000 unit cells carries the LED current, and one more unit
of the same cell, the senseFET, carries a thousandth of it. An equalizer
holds the senseFET's drain at the cathode voltage. A single-stage
regulation amplifier with a common-gate current input compares the sensed
current with the 10 uA reference, scaled by 1 or 5, and drives the shared
gate, whose own capacitance is the only compensation. A detector flags loss
of regulation when the gate comes within 0.19 V to 0.25 V of the supply,
and a synthesisable SystemVerilog fault timer latches the sink off through the
gate clamp after eight clock periods of it and raises FAULT. A supply
monitor holds the sink off until VDD can run the loop. With EN low the sink
waits in standby, and with IREF removed as well it sleeps (section 3.2).
While the cathode is below compliance for a few microseconds the gate is
held near the level the array needs at the compliance edge, and above
about 8.3 V on the cathode a drain clamp drives the gate, so the array
absorbs the energy stored in the LED wiring. That was measured after a
short of a 1.0 V cathode, 4 us long or outlasting the fault filter
(section 5.1). A short released at the top of compliance was seen to take
the cathode past 10.5 V.

2. Block diagram
================

The regulation loop runs from the gate G through the array, the sense
cascode and node A back to G. The equalizer loop runs from the sense drain
SD through the equalizer and the sense cascode back to SD.

.. image:: block_diagram.png
   :width: 800

Each block is one SPICE file in ``spice/``. The equalizer's file holds its
OTA, sense cascode and keep-alive as subcircuits of their own, so that the
stability bench can break its loop between them. ``cindr_core`` joins the
analog blocks, and ``cindr`` adds the kit's logic buffers, the timer, the
release gate and the supply monitor. In the transistor benches the timer
runs inside ngspice as a Verilator model of ``rtl/cindr_timer.sv`` through
XSPICE ``d_cosim``. The power and sense array is the drawn block
(section 9).

The blocks and their ports are listed below. The reference mirror's 1 uA
output IBPD and the pull-down's input of the same name were added for the
wake-up from standby.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Block
     - Ports
     - Function
   * - ``cindr_mirror``
     - IREF IREG IRNG IBEQ IBREG IBDET IBPD GND
     - reference mirror: IREG 10 uA, IRNG 40 uA, IBEQ 10 uA, IBREG 5 uA,
       IBDET 5 uA, IBPD 1 uA
   * - ``cindr_regota``
     - VDD A IREG IRNG IBREG RANGE REL G GND
     - regulation amplifier with slew help and held trickle
   * - ``cindr_equalizer``
     - VDD K SD SDS A IBEQ REL GND
     - equalizer OTA, sense cascode and keep-alive
   * - ``cindr_pulldown``
     - VDD G REL IBPD GND
     - gate resistor Rpd, its current return and the gate clamp
   * - ``cindr_detect``
     - VDD VDDL G IBDET LOR GND
     - loss-of-regulation detector
   * - ``cindr_uvlo``
     - VDD VDDL NOK GND
     - supply monitor with a held not-ready flag
   * - ``cindr_kclamp``
     - K G GND
     - drain clamp from the cathode onto the gate
   * - ``cindr_array``
     - K SD G GND
     - 1000 power units and the sense unit
   * - ``cindr_core``
     - VDD VDDL GND K IREF RANGE REL LOR
     - the analog blocks joined

The amplifier mirrors what is left at node A, Ib plus the error, into G
with a current gain B against a B x Ib sink, where Ib is 15 % of the scaled
reference. B is 5.5 on the 10 mA range and 4 on the 50 mA range. It is set
by the slowest case, a 0.4 V cathode at 2.7 V and 85 C, where the array is
in triode and its transconductance is lowest (design review record, DR30).
The upward slew help compares one unit of the input current with three
units of Ib, so it acts above a 30 % error on both ranges, and pushes 12
times the excess into G on 10 mA and 8.8 times on 50 mA.

The amplifier's downward slew help compares 15 times the sensed current on
10 mA, or 3 times on 50 mA, with a fixed 7.5 uA, so it is as fast and as
strong on both ranges and sinks at most 3.75 mA from G. It reaches G
through a 300/1 um diode of the array's device type, which stops G near the
array threshold (about 0.6 V at fast in the runs of the failure note on
recovery on the 10 mA range), so the sense unit is never turned off. Two
PMOS diodes clamp node A about two thresholds below VDD, and a quarter of
the clamp current enters the help's comparison node, so the help starts as
soon as A is caught (design review record, DR15). The held
trickle adds 10 uA to the upward help once the sense current has stayed
about 3 % below balance for about 10 us. Its comparator is a replica of the
output node, six units of XMP2 against sixteen long NMOS units fed from NI,
so its trip follows balance over corners (DR18).

The fast upward drive is bounded (design review record, DR23). A replica
of the array unit, eight 2/5 um devices in series (1/32 of the unit's W/L)
carrying twice 1/32 of the setting, sets VB, a little above the gate that
the array needs at a 0.4 V cathode. While G is above VB a comparator opens
the source switches of the output mirror (XMP2) and of the fast upward
help, and a 90 uA sink holds G at VB against the charge that a returning
cathode couples into it. A sag or short of a few microseconds therefore
leaves G near VB, not at VDD. Once the held trickle starts, after about
5 us of sustained error, the bound lets go and the whole upward drive
takes G to the detector's trip, so a real loss of regulation is still
flagged. With the cathode held a little below compliance, where the array
can still carry the setting, the bound and the trickle take turns: the
trickle lets the bound go, the sink recovers, the trickle's ramp empties
and the bound takes hold again, so the sink current cycles below its
setting and FAULT stays low (seen at fast on 50 mA, outside the benches).
The ``fault_shortfall`` row covers an LED whose own current is limited.
The current that the A clamp catches also empties the input node N1 at
twenty times the excess, so the downward help starts without waiting for
N1 to decay. A ceiling, a 200/1 um PMOS on G with its gate one reference
drop below VDD, takes what still reaches VDD (DR24). The gate's peak was
measured in 4 us shorts of a 1.0 V cathode (section 5.1). A 15 us short
of a 1.0 V cathode on 50 mA, which lets G reach the detector's trip
before release, was seen to take the gate past 5.5 V at fast (DR31).

The drain clamp (DR26) is a stack of three diodes from K, each four
0.42/20 um PMOS in series run near their zero-temperature-coefficient
current, into a 6 MOhm resistor. Above about 8.3 V on K the stack's current
turns on a PMOS mirror with a gain of 300 that drives G from K through an
NMOS diode, which keeps the mirror's drain out of forward bias into its
well. In DC runs of the clamp alone (schematic, no bench) it puts 10 mA
into G at K = 8.27 V (fast), 8.37 V (tt) and 8.40 V (slow), and 14 mA to
21 mA at 9 V, which overcomes the 2.5 mA to 6.3 mA that the gate clamp
sinks at G = 2 V to 3 V (DC runs of the pull-down alone, schematic, no
bench), and it
leaks 45 nA to 65 nA at K = 5.5 V. The cathode peaks of section 5.1 were
measured after shorts of a 1.0 V cathode, 4 us long in the recovery bench
and 44 us long, outlasting the fault filter, in the fault bench. The
wiring stores more current at a higher cathode: a short released with the
cathode at the top of compliance was seen to take it past 10.5 V at fast,
and at tt and slow after a short that latched the fault (DR31).

The equalizer's OTA has a slew boost (DR22). Once SD sits about 70 mV
above or below K, the input pair's excess over its fold sink, at most
4 uA, is copied onto the OTA output, so SD stays within about 0.1 V of a
cathode that falls at 8 V/us after enable (settling bench at fast with more
nodes saved, a run outside CI).

While REL is low the amplifier idles near balance. The range units of its
copy are off at their source switches, a shunt beside the common-gate
input (XMCS) takes five parts in six of the current left at A, and the
upward help's threshold source is open (DR20). The equalizer's keep-alive
sinks 0.5 uA through the sense cascode at all times, matched by 0.5 uA into
A so that the amplifier does not read it, and 2 uA more while REL is low.
IBPD keeps the pull-down's return mirror biased while the clamp holds G.
Without it the 10 mA wake-up at slow settled in 2.13 us (failure note on
the slow wake-up), and with it in 1.47 us in the run of section 5 (standby
bench, schematic with the extracted array).

The supply monitor's comparator has a gain of 5 over its sense stack and
short devices (about 70 um2 of gate on its input node), so NOK rises 10 ns
to 29 ns after VDD falls through the threshold. A 1.25 pF MIM capacitor
then holds NOK high for 2.6 us (fast) to 7.1 us (slow) after VDD is back,
long enough for the clamp, the keep-alive and the trickle's ramp to reset
before the next release. With each corner's own logic rail (section 4)
the thresholds lie near 2.39 V to 2.44 V rising and 2.23 V to 2.34 V
falling. The comparator's weak pull-up runs from VDDL, so the rising
threshold climbs with the logic rail. For that reason section 4's row
"Logic rail VDDL with VDD near 2.7 V and -40 C" bounds the rail there.
The thresholds were raised so that a dip to 2.0 V, at which the loop
loses its setting, trips the monitor at fast (DR16). The monitor draws
about 1.8 uA at tt and 4.9 uA at fast. These monitor figures come from
ngspice runs of the monitor alone on the schematic, outside the project's
benches. NOK gates both the release and the timer's LOR input
through kit ``and2b`` cells, so the timer never counts a gate held near a
low VDD (DR17).

3. Pins and modes
=================

3.1 Pins
--------

The IP has the following pins. Logic levels are on the 1.8 V rail.

.. list-table::
   :header-rows: 1
   :widths: 12 16 72

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 2.7 V to 5.5 V
   * - VDDL
     - supply
     - 1.8 V logic rail
   * - GND
     - ground
     - power FET source, analog and logic ground
   * - K
     - analog
     - LED cathode, 0.4 V to VDD - 1.5 V in regulation
   * - IREF
     - analog input
     - 10 uA sourced into the pin
   * - EN
     - logic input
     - sink on while high
   * - RANGE
     - logic input
     - low 10 mA, high 50 mA, changed only while EN is low (section 3.2
       gives a change with EN high)
   * - CLK
     - logic input
     - 1 MHz
   * - RST_N
     - logic input
     - active low, clears the fault latch
   * - FAULT
     - logic output
     - latched loss of regulation

3.2 Modes
---------

The sink has four states, set by the supplies, IREF and EN as the table
below gives. A fault moves the sink from On to a latched off state, which
only RST_N clears. A VDD dip below the supply monitor's threshold moves it
from On to Off and back without a fault, and the current after the return
must stay within 120 % of the setting. The last column names the rows
that judge each state.

.. list-table::
   :header-rows: 1
   :widths: 12 28 20 20 20

   * - State
     - Condition
     - Sink
     - Supply current
     - Rows
   * - Off
     - VDD or VDDL missing, or VDD below the supply monitor's threshold
     - clamped, at most 1 uA
     - supply monitor only
     - ``supplies_off``, ``powerup_off``, ``dip_peak``, ``dip_fault``
   * - Sleep
     - IREF removed, EN low
     - clamped
     - 2.1 uA to 8.7 uA over the corners for a sleep entered from standby
       (section 5.2). After a power-up with IREF absent it was seen to be
       far higher: the wind-up bound's comparator has no tail current, its
       output rests between the rails and the bound's NAND conducts.
     - ``sleep``, ``sleep_off``, ``sleep_fault``, ``wake_settle``,
       ``wake_overshoot``
   * - Standby
     - IREF on, EN low
     - clamped, biases held for a 2 us enable
     - 133 uA to 146 uA over the corners (section 5.2)
     - ``standby``, ``settle_time``
   * - On
     - EN high, no fault
     - regulating
     - 299 uA at tt on 50 mA (section 5.1)
     - ``quiescent``

At power-up IREF must be present no later than VDD, as in the power-up
and supplies benches. After a power-up with IREF absent, an enable 15 us
after IREF arrived was seen to miss the 2 us settling row at slow and at
ss, 5.5 V and -40 C, and no lead is given for that case. To leave a sleep
entered from standby, IREF must be applied 10 us before EN rises, as the
standby bench does. In the run of section 5 the mirror's output was then
within 5 % of its standby value 2.1 us to 2.5 us after IREF returned
(schematic with the extracted array). While REL is low the clamp holds G at
0 V in standby, sleep and after a latched fault.

RANGE may change only while EN is low. A change with EN high takes the
copy's four range units off node A at once, A falls onto its clamp and the
downward help pulls G to its floor, so the sink dips before it settles at
the new setting (design review record, DR29). The table below gives the
figures of a copy of the function bench that holds EN high and changes
RANGE from 50 mA to 10 mA and back 15 us later, with the cathode at 1.0 V
and 1 uH (runs outside CI on commit 2e16ee0, schematic with the
extracted array). The bench servo trims the LED supply while EN is high,
so it moved the supply during each change, and the table's settling
times can be shorter than with a fixed supply: with the supply fixed, the
settling to 10 mA was seen to take longer at slow than the table gives.
The runs were not repeated on the circuit of section 5, whose amplifier
gain B is higher on both ranges. The settling time runs from the RANGE
edge until the sink stays within 5 % of the new setting.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - RANGE changed with EN high
     - tt
     - slow
     - fast
   * - lowest sink current after 50 mA to 10 mA
     - 0.02 mA
     - below 0.01 mA
     - 0.08 mA
   * - settling time to 10 mA within 5 %
     - 1.41 us
     - 1.17 us
     - 1.39 us
   * - settling time to 50 mA within 5 %
     - 0.48 us
     - 0.43 us
     - 0.58 us
   * - highest sink current after 10 mA to 50 mA
     - 100.5 %
     - 99.8 %
     - 101.6 %
   * - FAULT
     - low
     - low
     - low

4. Operating conditions
=======================

The IP is specified over the conditions below. CI judges it at three
corners within them: tt (tt devices, 3.6 V, 27 C, 1.8 V logic), slow (ss,
2.7 V, -40 C, high R and C, 1.62 V logic) and fast (ff, 5.5 V, 85 C, low R
and C, 1.98 V logic). Section 5.4 adds four crossed corners.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply VDD
     - 2.7 V
     - 3.6 V
     - 5.5 V
   * - Logic rail VDDL
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Logic rail VDDL with VDD near 2.7 V and -40 C
     - 1.62 V
     - 1.8 V
     - 1.8 V
   * - Reference current into IREF
     -
     - 10 uA
     -
   * - Clock CLK
     -
     - 1 MHz
     -
   * - Temperature
     - \-40 C
     -
     - 85 C
   * - Cathode K in regulation
     - 0.4 V
     -
     - VDD - 1.5 V
   * - LED wiring inductance
     - 10 nH
     -
     - 1 uH
   * - Cathode capacitance to GND
     -
     - 1 nF
     -

At 2.7 V and -40 C the runs pair ss devices with VDDL at 1.62 V only, and
tt and ff devices with 1.8 V and 1.98 V (``settle_time_crossed``, section
5.2). No bench runs ss devices there with the specification's 1.8 V rail.
The supply monitor's rising threshold climbs with VDDL (section 2), and
with VDDL at 1.98 V, ss devices, 2.7 V and -40 C the sink was seen to stay
off: the monitor never released it. A rail above 1.8 V is therefore not
allowed near the minimum supply in the cold.

The LED in every bench is a diode with 2 Ohm of series resistance behind
the wiring, and the logic pins are driven through 200 Ohm with 5 ns edges.

5. Electrical characteristics
=============================

The figures of this section come from the ``signoff run`` of ``.ci/run`` on
a clean clone of commit 19105d3, on 2026-12-22, unless a table says
otherwise. Its verdicts were SIGNOFF OPEN for the sink, with 58 of its 60
items passing and the two misses, ``recovery_peak`` (out of reach) and
``recovery_return_peak``, listed in ``signoff/pending`` together with the
missed settling goal, and SIGNOFF PASS for the array. The sink's
configuration caught its 3 planted faults. The run took 26.5 minutes of
wall time on an 8-core machine.
The accuracy rows take 30 fixed-seed mismatch samples at each corner, and
the figure is the worst sample. A row with no figure at a corner is not
judged there (for example, quiescent current at tt alone).

5.1 Rows of the specification
-----------------------------

The table gives each row of the specification, its limit, its figure at
each corner that was run, where the figure comes from, and its standing.
The drawn array is simulated from its reduced extraction
(``signoff/cindr.toml``, ``[[cell]] cindr_array``) and every other block
from its schematic. ``signoff`` reports such a run as "on the schematic"
and lists the schematic blocks, so the tables below say "schematic,
extracted array" for it and "schematic" alone for a bench that holds no
array (the detector, pull-down and trickle benches).

.. list-table::
   :header-rows: 1
   :widths: 22 14 11 11 11 17 14

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Source
     - Standing
   * - function_typical
     - at most 6 %
     - 0.412 %
     -
     -
     - schematic, extracted array
     - met
   * - function
     - at most 6 %
     - 0.412 %
     - 0.680 %
     - 1.55 %
     - schematic, extracted array
     - met
   * - fault_delay
     - 8 to 11 clocks
     - 9.15 clocks
     - 9.43 clocks
     - 9.18 clocks
     - schematic, extracted array
     - met
   * - fault_off
     - at most 1 uA
     - 0.555 uA
     - 0.447 uA
     - 0.649 uA
     - schematic, extracted array
     - met
   * - accuracy_10ma
     - at most 6 %
     - 3.06 %
     - 3.13 %
     - 3.86 %
     - schematic, extracted array, 30 samples
     - met
   * - accuracy_50ma
     - at most 6 %
     - 1.42 %
     - 2.15 %
     - 2.19 %
     - schematic, extracted array, 30 samples
     - met
   * - accuracy_10ma_stretch
     - at most 3 % (stretch)
     - 3.06 %
     - 3.13 %
     - 3.86 %
     - schematic, extracted array, 30 samples
     - missed at every corner, gates nothing
   * - accuracy_50ma_stretch
     - at most 3 % (stretch)
     - 1.42 %
     - 2.15 %
     - 2.19 %
     - schematic, extracted array, 30 samples
     - met
   * - compliance_droop
     - at most 2 %
     -
     - 0.0205 %
     -
     - schematic, extracted array
     - met
   * - compliance_fault_low
     - 0 (flag low)
     -
     - 0
     -
     - schematic, extracted array
     - met
   * - pm_regulation
     - at least 40 deg
     - 61.0 deg
     - 59.7 deg
     - 60.4 deg
     - schematic, extracted array
     - met
   * - pm_equalizer
     - at least 40 deg
     - 57.5 deg
     - 63.8 deg
     - 53.7 deg
     - schematic, extracted array
     - met
   * - settle_time
     - at most 2 us
     - 1.57 us
     - 1.55 us
     - 1.81 us
     - schematic, extracted array
     - met
   * - settle_overshoot
     - at most 20 %
     - 0.585 %
     - 1.78 %
     - 0.593 %
     - schematic, extracted array
     - met
   * - unpowered_peak
     - at most 1 mA
     - 0.0236 mA
     - 0.0237 mA
     - 0.0243 mA
     - schematic, extracted array
     - met
   * - unpowered_settled
     - at most 1 uA
     -
     -
     - 0.085 uA
     - schematic, extracted array
     - met
   * - unpowered_floating_peak
     - at most 1 mA
     - 0.0227 mA
     - 0.023 mA
     - 0.0224 mA
     - schematic, extracted array
     - met
   * - unpowered_gate_stress
     - at most 5.5 V
     - 1.74 V
     - 1.76 V
     - 1.73 V
     - schematic, extracted array
     - met
   * - quiescent
     - at most 350 uA
     - 307.0 uA
     -
     -
     - schematic, extracted array
     - met
   * - model_agreement
     - at most 1 %
     - 0.0411 %
     -
     -
     - model against schematic, extracted array
     - met

The rows of the timer and its flow run once, without corners, and are
given below. The slack rows name their own Liberty corner.

.. list-table::
   :header-rows: 1
   :widths: 22 18 14 28 18

   * - Row
     - Limit
     - Figure
     - Source
     - Standing
   * - logic_bench
     - 0 failed checks
     - 0
     - RTL and model in Icarus
     - met
   * - logic_reset
     - 0 unknown outputs
     - 0
     - RTL and model in Icarus
     - met
   * - flow_route
     - 0 violations
     - 0
     - routed timer
     - met
   * - flow_setup_slow
     - at least 0 ns
     - 598 ns
     - routed timer, OpenSTA
     - met
   * - flow_hold_slow
     - at least 0 ns
     - 0.623 ns
     - routed timer, OpenSTA
     - met
   * - flow_setup_fast
     - at least 0 ns
     - 599 ns
     - routed timer, OpenSTA
     - met
   * - flow_hold_fast
     - at least 0 ns
     - 0.154 ns
     - routed timer, OpenSTA
     - met

The array's own row, array_ratio, is given in section 9. The 10 mA stretch
row is missed by 1 sample of 30 at tt, 1 at slow and 2 at fast, and gates
nothing.

The stability bench now breaks the equalizer loop at its OTA output
(design review record, DR19), so both equalizer rows come from the run of
section 5. At tt both loops have their worst margin on 10 mA: the
equalizer at a 0.4 V cathode with 1 uH, and the regulation loop at
VDD - 1.5 V with 1 uH. The regulation loop's worst margins are about 6
degrees below those of the previous issue of this datasheet (66.6, 65.3 and
66.1 degrees), because the amplifier's gain B was raised to 5.5 and 4
(design review record, DR30). The stability bench now computes the LED
supply rather than servoing it, and solves its operating points to 1 pA
(failure note on the stability bench's servo).

5.2 Rows of the design review
-----------------------------

The design review added the rows below (design review record, sections 1
to 3). They are judged in the same run and gate CI as the rows of section
5.1 do. The recovery bench runs both ranges. ``recovery_peak`` is judged on
50 mA alone, and the other recovery rows take the worse range.

.. list-table::
   :header-rows: 1
   :widths: 22 14 11 11 11 17 14

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Source
     - Standing
   * - supplies_off
     - at most 1 uA
     - 0.368 uA
     - 0.35 uA
     - 0.599 uA
     - schematic, extracted array
     - met
   * - supplies_peak
     - at most 120 %
     - 100 %
     - 99.6 %
     - 103 %
     - schematic, extracted array
     - met
   * - supplies_fault
     - 0 (flag low)
     - 0
     - 0
     - 0
     - schematic, extracted array
     - met
   * - powerup_off
     - at most 1 uA
     - 0.356 uA
     - 0.35 uA
     - 0.439 uA
     - schematic, extracted array
     - met
   * - powerup_peak
     - at most 120 %
     - 100 %
     - 99.6 %
     - 101 %
     - schematic, extracted array
     - met
   * - powerup_fault
     - 0 (flag low)
     - 0
     - 0
     - 0
     - schematic, extracted array
     - met
   * - recovery_peak
     - at most 20 %
     -
     -
     - 382 %
     - schematic, extracted array
     - out of reach (three records), listed in signoff/pending
   * - recovery_back
     - at most 5 %
     - 1.45 %
     - 0.808 %
     - 2.26 %
     - schematic, extracted array
     - met
   * - recovery_sag_peak
     - at most 20 %
     - 1.14 %
     - 0.379 %
     - 2.43 %
     - schematic, extracted array
     - met
   * - recovery_return_peak
     - at most 120 %
     - 207 %
     - 238 %
     - 179 %
     - schematic, extracted array
     - missed, listed in signoff/pending
   * - recovery_sag_back
     - at most 5 %
     - 1.14 %
     - 0.750 %
     - 2.43 %
     - schematic, extracted array
     - met
   * - recovery_fault
     - 0 (flag low)
     - 0
     - 0
     - 0
     - schematic, extracted array
     - met
   * - recovery_gate_peak
     - at most 5.5 V
     - 2.69 V
     - 2.50 V
     - 2.77 V
     - schematic, extracted array
     - met
   * - recovery_cathode_peak
     - at most 10.5 V
     - 8.01 V
     - 8.19 V
     - 8.28 V
     - schematic, extracted array
     - met
   * - fault_drag
     - at most 100 us
     - 31.1 us
     - 30.2 us
     - 35.1 us
     - schematic, extracted array
     - met
   * - fault_shortfall
     - at most 100 us
     - 36.5 us
     - 28.5 us
     - 52.5 us
     - schematic, extracted array
     - met
   * - fault_release_cathode_peak
     - at most 10.5 V
     - 10.1 V
     - 10.3 V
     - 9.77 V
     - schematic, extracted array
     - met
   * - pm_equalizer_slow_5v5
     - at least 40 deg
     -
     - 66.1 deg
     -
     - schematic, extracted array, 5.5 V
     - met
   * - detect_trip
     - at most 300 mV
     - 227 mV
     - 248 mV
     - 212 mV
     - schematic, 30 samples
     - met
   * - pulldown_return
     - at most 2 %
     - 0.267 %
     - 0.222 %
     - 1.31 %
     - schematic
     - met
   * - pulldown_rpd
     - at most 200 kOhm
     - 158 kOhm
     - 169 kOhm
     - 144 kOhm
     - schematic
     - met
   * - accuracy_10ma_sigma
     - at most 1.05 % (stretch)
     - 0.908 %
     - 1.08 %
     - 0.797 %
     - schematic, extracted array, sigma of 30 samples
     - missed at slow, gates nothing
   * - accuracy_50ma_sigma
     - at most 0.7 % (stretch)
     - 0.502 %
     - 0.605 %
     - 0.436 %
     - schematic, extracted array, sigma of 30 samples
     - met
   * - model_trip
     - at most 300 mV
     - 218 mV
     -
     -
     - model bench, detector alone
     - met

One row stays open for a reason of the circuit. After a cathode short, the
LED's own short-circuit current, 420 mA at fast, is stored in the 1 uH
wiring and reaches the pin at release, whatever the gate does. Refusing
enough of it to meet the row would take the cathode past the 10.5 V drain
rating of the 5 V devices, because the wiring's energy goes into the 1 nF
(failure note on recovery wind-up). The recovery after a supply sag, which
the gate's wind-up does set, is met on both ranges.

``recovery_gate_peak`` and ``recovery_cathode_peak`` were measured in 4 us
shorts of a 1.0 V cathode and the sags, and ``fault_release_cathode_peak``
in a 44 us short of a 1.0 V cathode, which outlasts the fault filter. They
hold for those cases only. Section 2 gives a longer short that was seen to
take the gate past 5.5 V and shorts at the top of compliance that were
seen to take the cathode past 10.5 V.

The review of the later changes (design review record, section 5) added
the rows below, judged in the same run. They come from the schematic with
the extracted array, except ``trickle_trip``, whose bench holds the mirror
and the amplifier alone with G held (schematic).

.. list-table::
   :header-rows: 1
   :widths: 18 13 10 10 10 27 12

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Measured
     - Standing
   * - standby
     - at most 200 uA
     - 139.7 uA
     - 135.9 uA
     - 145.5 uA
     - current from VDD and the logic rail, IREF on, EN low, worse range (DR20)
     - met
   * - sleep
     - at most 10 uA
     - 4.26 uA
     - 2.22 uA
     - 8.70 uA
     - the same current with IREF removed from standby, worse of two
       sleeps (DR20)
     - met
   * - sleep_off
     - at most 1 uA
     - 0.27 uA
     - 0.181 uA
     - 0.314 uA
     - sink current in sleep, worst 0.4 us window
     - met
   * - sleep_fault
     - 0 (flag low)
     - 0
     - 0
     - 0
     - fault flag through standby, sleep and the wake-ups
     - met
   * - wake_settle
     - at most 2 us
     - 1.45 us
     - 1.47 us
     - 1.37 us
     - settling to 5 % after a wake-up from sleep, both ranges
     - met
   * - wake_overshoot
     - at most 20 %
     - 0.597 %
     - 0.535 %
     - 0.636 %
     - overshoot after the same wake-ups
     - met
   * - recovery_hold
     - at most 5 %
     - 1.02 %
     - 1.14 %
     - 2.33 %
     - largest error from 2 us after each release or return to the next
       event, both ranges (DR15)
     - met
   * - dip_peak
     - at most 120 %
     - 101 %
     - 100 %
     - 103 %
     - peak sink current after each of 12 VDD dips, in percent of the
       setting (DR16)
     - met
   * - dip_fault
     - 0 (flag low)
     - 0
     - 0
     - 0
     - fault flag through the dips (DR16)
     - met
   * - dip_gate_peak
     - at most 5.5 V
     - 2.09 V
     - 1.72 V
     - 2.17 V
     - schematic, extracted array
     - met
   * - trickle_trip
     - at most 5 %
     - 3.36 %
     - 3.02 %
     - 3.49 %
     - drop from balance at which the trickle joins G, worse range, 30
       samples (DR18)
     - met

Two rows of ``signoff/cindr.toml``, ``settle_time_crossed`` and
``settle_overshoot_crossed``, hold the settling bench at every crossing of
2.7 V and 5.5 V with -40 C and 85 C for tt, ss and ff devices, with each
corner's own passives and logic rail. They gave the figures below in the
same run (schematic with the extracted array), every one within its limit
of 2 us and 20 %.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Devices, VDD, temperature
     - settling time
     - overshoot
   * - tt, 2.7 V, -40 C
     - 1.50 us
     - 2.47 %
   * - tt, 2.7 V, 85 C
     - 1.85 us
     - 0.28 %
   * - tt, 5.5 V, -40 C
     - 1.64 us
     - 5.32 %
   * - tt, 5.5 V, 85 C
     - 1.75 us
     - 0.36 %
   * - ss, 2.7 V, -40 C
     - 1.55 us
     - 1.78 %
   * - ss, 2.7 V, 85 C
     - 1.86 us
     - 0.30 %
   * - ss, 5.5 V, -40 C
     - 1.96 us
     - 7.05 %
   * - ss, 5.5 V, 85 C
     - 1.78 us
     - 0.28 %
   * - ff, 2.7 V, -40 C
     - 1.48 us
     - 2.78 %
   * - ff, 2.7 V, 85 C
     - 1.82 us
     - 0.45 %
   * - ff, 5.5 V, -40 C
     - 1.63 us
     - 5.18 %
   * - ff, 5.5 V, 85 C
     - 1.81 us
     - 0.59 %

The recovery bench prints each range's figures, given below from the same
run (schematic with the extracted array).

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16 16

   * - Figure
     - Range
     - tt
     - slow
     - fast
   * - peak after the short, above the setting
     - 10 mA
     - 1808 %
     - 1803 %
     - 1681 %
   * - peak after the short, above the setting
     - 50 mA
     - 440 %
     - 481 %
     - 382 %
   * - current in the short before release
     - 10 mA
     - 374 mA
     - 391 mA
     - 360 mA
   * - current in the short before release
     - 50 mA
     - 440 mA
     - 448 mA
     - 432 mA
   * - error 2 us after the short
     - 10 mA
     - 1.45 %
     - 0.49 %
     - 2.26 %
   * - error 2 us after the short
     - 50 mA
     - 0.11 %
     - 0.81 %
     - 0.80 %
   * - peak from the start of the sag's return edge, in percent of the setting
     - 10 mA
     - 207 %
     - 238 %
     - 179 %
   * - peak from the start of the sag's return edge, in percent of the setting
     - 50 mA
     - 153 %
     - 154 %
     - 142 %
   * - peak after the sag, above the setting
     - 10 mA
     - 1.14 %
     - 0.38 %
     - 2.43 %
   * - peak after the sag, above the setting
     - 50 mA
     - 0.32 %
     - -0.46 %
     - 1.17 %
   * - error 2 us after the sag
     - 10 mA
     - 1.14 %
     - 0.38 %
     - 2.43 %
   * - error 2 us after the sag
     - 50 mA
     - 0.07 %
     - 0.75 %
     - 0.85 %
   * - largest error from 2 us after each event
     - 10 mA
     - 1.63 %
     - 0.49 %
     - 2.56 %
   * - largest error from 2 us after each event
     - 50 mA
     - 0.11 %
     - 0.81 %
     - 0.96 %

The standby bench gives these figures on each range in the same run. The
bias start-up is the time from IREF returning until the mirror's output is
within 5 % of its standby value.

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16 16

   * - Figure
     - Range
     - tt
     - slow
     - fast
   * - standby current
     - 10 mA
     - 136.8 uA
     - 132.9 uA
     - 140.9 uA
   * - standby current
     - 50 mA
     - 139.7 uA
     - 135.9 uA
     - 145.5 uA
   * - sleep current
     - 10 mA
     - 4.11 uA
     - 2.10 uA
     - 8.52 uA
   * - sleep current
     - 50 mA
     - 4.26 uA
     - 2.21 uA
     - 8.70 uA
   * - bias start-up after IREF returns
     - 10 mA
     - 2.34 us
     - 2.15 us
     - 2.53 us
   * - bias start-up after IREF returns
     - 50 mA
     - 2.34 us
     - 2.14 us
     - 2.52 us
   * - wake-up settling to 5 %
     - 10 mA
     - 1.45 us
     - 1.47 us
     - 1.37 us
   * - wake-up settling to 5 %
     - 50 mA
     - 0.90 us
     - 0.84 us
     - 0.90 us
   * - wake-up overshoot
     - 10 mA
     - 0.60 %
     - 0.54 %
     - 0.64 %
   * - wake-up overshoot
     - 50 mA
     - 0.05 %
     - 0.11 %
     - 0.02 %

The dips bench drops VDD for 1 us, 2 us and 6 us to 1.2 V and to 2.0 V on
each range. Every dip raised NOK at every corner, and the worst peaks after
the returns were as below.

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16 16

   * - Figure
     - Range
     - tt
     - slow
     - fast
   * - worst peak over the six dips
     - 10 mA
     - 101.6 %
     - 100.7 %
     - 102.7 %
   * - worst peak over the six dips
     - 50 mA
     - 100.1 %
     - 99.4 %
     - 101.0 %

The supplies bench ramps VDD over 100 us with EN high and with EN low, and
its rows above cover those ramps. ``make ramps`` runs the same deck with
1 ms ramps outside CI. On the circuit before the fixes of DR22 to DR26
(``make ramps`` at each corner on the clean clone of commit 49d616f,
schematic with the extracted array) it gave the figures below, every one
within its row's limit. It was not run on the circuit of section 5.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, 1 ms ramps
     - tt
     - slow
     - fast
   * - sink while the clamp holds it
     - 0.35 uA
     - 0.33 uA
     - 0.58 uA
   * - worst peak after a release
     - 100.4 %
     - 104.9 %
     - 104.9 %
   * - FAULT
     - low
     - low
     - low

The following are open and judged by no row.

- After the short on 10 mA the sink peaks at 1681 % to 1808 % above its setting
  (table above). This is the LED's stored short-circuit current, as on
  50 mA, but ``recovery_peak`` judges 50 mA alone.
- The stretch rows ``accuracy_10ma_stretch`` and ``accuracy_10ma_sigma``
  are missed (section 5.1).

5.3 Accuracy over 300 mismatch samples
--------------------------------------

``make montecarlo`` runs the accuracy bench with 300 fixed-seed mismatch
samples at one corner on the schematic with the extracted array. Its runs,
outside CI on commit 02417fd, gave the figures below. That circuit predates
the fixes of DR15 to DR20, and the 300-sample runs were not repeated on the
circuit of section 5, whose 30-sample figures are given in section 5.1.
The sigma is that of the signed error, against the budgeted 1.05 % on
10 mA and 0.7 % on 50 mA.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - 10 mA worst
     - 10 mA sigma
     - 50 mA worst
     - 50 mA sigma
   * - tt
     - 3.25 %
     - 0.85 %
     - 1.55 %
     - 0.41 %
   * - slow
     - 2.94 %
     - 1.02 %
     - 2.15 %
     - 0.50 %
   * - fast
     - 4.47 %
     - 0.75 %
     - 2.57 %
     - 0.36 %

Every sample met the 6 % limit at every corner. The 3 % stretch was missed
on 10 mA by 1 sample at tt and 51 at fast, where the 10 mA range reads
2.25 % high on average over the 300 samples (0.77 % at tt).

5.4 Crossed corners
-------------------

``make crossed`` runs each block's shortest bench at four corners that the
locked set does not cross: ss at 5.5 V and -40 C, ff at 2.7 V and 85 C,
and ss and ff at their own supply and temperature with the passives at the
other extreme. The figures below come from its runs outside CI (schematic
blocks, extracted array), all on circuits before the fixes of DR15 to DR20,
and none was repeated on the circuit of section 5: function and
detect_trip on commit 02417fd, the pull-down and the array on commit
cdfec15, which differs from 02417fd only
in the mirror, which neither bench contains. The phase margins come from
``signoff sim benches/crossed.toml stability --corner
slow_5v5,fast_2v7,slow_rc_low,fast_rc_high -j 2`` with the stability bench
of commit 8f18d2b, which breaks the equalizer loop at its OTA output, on
the circuit of commit 64080bc (the same as that of 02417fd). Broken at the
sense input on commit 02417fd, the equalizer read 65.6, 51.0, 50.7 and
65.2 degrees. The settling rows at ss, 5.5 V, -40 C and at ff, 2.7 V,
85 C come from the run of section 5, where ``settle_time_crossed`` and
``settle_overshoot_crossed`` hold the settling bench at every crossing of
the supply and temperature ranges (section 5.2). Those with the passives
at the other extreme come from ``signoff sim benches/crossed.toml settling
--corner slow_rc_low,fast_rc_high -j 2`` on commit 469ca74, the circuit of
section 5, outside CI.

.. list-table::
   :header-rows: 1
   :widths: 24 16 15 15 15 15

   * - Row
     - Limit
     - ss, 5.5 V, -40 C
     - ff, 2.7 V, 85 C
     - ss, low R and C
     - ff, high R and C
   * - function
     - at most 6 %
     - 1.37 %
     - 0.79 %
     - 0.63 %
     - 2.21 %
   * - pm_regulation
     - at least 40 deg
     - 61.7 deg
     - 66.9 deg
     - 65.5 deg
     - 63.4 deg
   * - pm_equalizer
     - at least 40 deg
     - 65.6 deg
     - 51.0 deg
     - 50.7 deg
     - 65.1 deg
   * - detect_trip, 30 samples
     - at most 300 mV
     - 271 mV
     - 196 mV
     - 181 mV
     - 293 mV
   * - pulldown_return
     - at most 2 %
     - 1.30 %
     - 0.51 %
     - 0.24 %
     - 1.39 %
   * - pulldown_rpd
     - at most 200 kOhm
     - 169 kOhm
     - 144 kOhm
     - 127 kOhm
     - 193 kOhm
   * - settle_time
     - at most 2 us
     - 1.96 us
     - 1.82 us
     - 1.55 us
     - 1.71 us
   * - settle_overshoot
     - at most 20 %
     - 7.05 %
     - 0.45 %
     - 1.94 %
     - 0.53 %
   * - array_ratio, 30 samples
     - at most 6 %
     - 2.17 %
     - 1.54 %
     - 2.15 %
     - 1.55 %

The slowest of these settling steps is the 10 mA step to a 0.40 V cathode
on 10 nH at ss, 5.5 V and -40 C, where the cathode idles at 5.4 V before
the pulse and lands with a small overshoot (failure note on settling at
2.7 V and 85 C). Every row was met at the four crossings. The run of
commit 724e98d had found
two misses. The detector tripped 326 mV below VDD with ff devices and
high-resistance passives, and 301 mV at ss and 5.5 V, because its threshold
is a resistor times a current from the reference. Rpd reached 202 kOhm with
high-resistance passives at 85 C. The threshold resistor was shortened from
about 270 kOhm to 245 kOhm and Rpd from 167 kOhm to 159 kOhm. The lowest
trip, 164 mV at ss with low-resistance passives, still lets the gate reach
it: the fault bench at that corner flagged the drag in 31.2 us and the
10 % shortfall in 33.5 us (run outside CI, commit cdfec15).

6. Typical curves
=================

The curves below were made by ``make plots`` (``doc/plots.py``), which runs
the accuracy, settling, stability and model benches through ``signoff sim``
on the schematic with the extracted array, without mismatch. The
compliance, loop-gain and model curves, the block diagram and the array
picture were last made on commit 6b3eda8, whose circuit is that of commit
64080bc, and were not remade on the circuit of section 5. The enable curve
was remade by ``doc/plots.py enable`` from the settling runs of the CI run
of section 5. The figures quoted below from that run say so.

The sink current holds its setting from 0.4 V to VDD - 1.5 V on both ranges
at the three corners. The plot comes from the accuracy bench's DC sweep of
the cathode on commit 6b3eda8. The bench now steps the cathode in a
transient (failure note on the accuracy bench's DC sweep).

.. image:: plot_compliance.png
   :width: 800

After the enable edge the current rises in about 1 us. In the run of
section 5 the slowest case at the three corners settled within 5 % in
1.81 us, on 10 mA at fast with a 0.40 V cathode and 10 nH (settling
bench), and the slowest at any crossing of the supply and temperature
ranges in 1.96 us, at ss, 5.5 V and -40 C on the same step. In that case
the previous pulse leaves the cathode near 5.4 V, and the sink must first
discharge the 1 nF while the equalizer's output follows the cathode down. The slew boost keeps SD within about
0.1 V of K during that fall at fast (settling bench with more nodes saved,
a run outside CI), but G still starts from 0 V. The curve below was remade on the circuit of
section 5 from the settling runs of its CI run, and shows a 1.0 V cathode
with 1 uH.

.. image:: plot_enable.png
   :width: 800

The loop gain of each loop is shown with the other loop closed, at tt, for
the worst case of its phase margin and one other case (stability bench,
double injection, schematic with the extracted array). The regulation loop
is broken between the amplifier output and the array gate, and the
equalizer loop between its OTA output and the sense cascode gate, a node
that carries both of the equalizer's paths: from SD through the sense
input, and from SD through the regulation loop, the LED and the cathode
input. Both loop gains start near 0 degrees. On the plotted circuit the
equalizer's gain at 10 Hz was 77 dB to 81 dB over the eight cases at tt,
and it crossed unity between 6.9 MHz and 7.7 MHz. The regulation loop
crossed unity between 0.21 MHz and 0.56 MHz. In the run of section 5 the
lowest low-frequency gains at tt were 76.9 dB for the equalizer and
50.4 dB for the regulation loop, and the worst margins at tt were
57.5 degrees for the equalizer (10 mA, 0.4 V cathode, 1 uH) and
61.0 degrees for the regulation loop (10 mA, VDD - 1.5 V, 1 uH). Earlier
issues of this section showed the equalizer broken at
its sense input, where the reading starts near -180 degrees and is the
inverse of the cathode path's gain, not the loop gain (design review
record, DR19).

.. image:: plot_loop_gain.png
   :width: 800

7. Fault timer
==============

7.1 Function
------------

The timer (``rtl/cindr_timer.sv``) synchronises LOR and EN through two
flip-flops each and counts clocks while both are high. The count clears on
any clock where either is low. On the eighth consecutive count FAULT is set
and stays set until RST_N is asserted. The release to the analog core is
EN and not FAULT, taken from the pin, so an enable costs no clock. From an
asynchronous LOR edge the flag rises 9 to 10 clock periods later (the
``fault_delay`` row, 8 to 11 periods, judges it on transistors). The top
level gates both the release and the timer's LOR input with the supply
monitor's NOK, so the count stays clear while VDD is low and through the
monitor's hold.

7.2 Logic verification and implementation
-----------------------------------------

The timer is judged in three ways, each a command bench of
``signoff/cindr.toml`` run once, without corners, in the run of section 5.

- ``benches/logic/cindr_timer_tb.sv`` is a self-checking Icarus testbench
  around the timer and the model's fault path. It checks that eight
  consecutive LOR clocks inside an enable pulse latch FAULT and drop the
  release and seven do not, that a gap restarts the count, that EN falling
  clears a count but not a latched fault, that reset clears the fault, and
  that the synchronizers add their two clocks (an LOR edge placed 10 ns to
  990 ns after a clock edge). Through the model, on both ranges, a 4 us
  cathode dip does not latch FAULT, a held drop latches it on the tenth
  rising edge after LOR and the sink then stays below 1 uA with EN high,
  and reset lets the sink regulate again. The model is also taken through
  a 200 us VDD ramp from 0 V with EN high, and through VDD held at 1.2 V
  for 2 us and 20 us and at 0.1 V for 20 us, and FAULT must stay low. It
  prints the count of failed
  checks, and a run with no checks fails.
- ``benches/logic/cindr_reset_tb.sv`` applies reset from an unknown state
  with CLK, EN, LOR and RANGE at each of their 16 combinations, and counts
  every output of the timer and of the model that is unknown after reset.
- ``flow/run_flow.sh`` takes the timer through the stock OpenROAD flow on
  sky130hd (``flow/config.mk``, ``flow/cindr_timer.sdc``) on a 60 um by
  60 um die, with both Liberty extremes given to the flow for repair, and
  then times the routed design in OpenSTA with one Liberty corner loaded at
  a time, the kit's maximum RC rules at the slow corners and minimum at the
  fast ones, and a 5 % derate on cells and nets, early and late. The flow
  repairs against ``ss_100C_1v60`` and ``ff_n40C_1v95``. The routed design
  is also timed at ``ss_n40C_1v60`` and ``ff_100C_1v95``, the Liberty files
  nearest the sink's own logic corners (1.62 V at -40 C and 1.98 V at
  85 C), and each slow or fast figure is the worse of its pair. The
  constraints give the 1 MHz clock and a fifth of the period to each side
  of every port.

The following figures come from the run of section 5.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Row
   * - checks of the timer testbench
     - 67, 0 failed
     - ``logic_bench``
   * - outputs checked after reset
     - 128, 0 unknown
     - ``logic_reset``
   * - route and antenna violations
     - 0
     - ``flow_route``
   * - worst setup slack, slow
     - 598.45 ns
     - ``flow_setup_slow``
   * - worst hold slack, slow
     - 0.62 ns
     - ``flow_hold_slow``
   * - worst setup slack, fast
     - 599.35 ns
     - ``flow_setup_fast``
   * - worst hold slack, fast
     - 0.15 ns
     - ``flow_hold_fast``

The setup slack is large because the clock is 1 MHz. The worst hold paths
are the synchronizer stages. The flow took about 2.5 minutes on 2 cores
(155 s in a run of ``flow/run_flow.sh`` with the flow files of commit
64080bc).

8. Real-number model
====================

8.1 Ports and equations
-----------------------

``model/cindr_model.sv`` is a real-number SystemVerilog model of the whole
sink for chip-level simulation. It has the pins of section 3, with K split
into the cathode voltage (``k``, a real input) and the sink current
(``k_i``, a real output in amperes), and the supplies, GND and IREF as
reals in volts and amperes. It contains the synthesisable timer itself, so
the fault path is the RTL's. The analog state is updated every 5 ns
(``STEP``).

The model computes the following, in this order, at each step:

- The setting is IREF x 1000 x 1 on 10 mA and x 5 on 50 mA.
- The regulated current is the setting times (1 + ERROR) times
  (1 + SLOPE x (V(K) - 1.0 V)), with ERROR and SLOPE for each range.
- The power FET is a square law with its triode region (BETA, VTH). The
  gate that carries the regulated current at the cathode voltage is solved
  from it and limited to VDD - GATE_DROP, the amplifier's top. Below
  compliance the gate sits at the top and the current collapses along the
  triode curve.
- From DELAY after release the gate slews at SLEW while the current is more
  than HELP_STOP from the regulated current, as the amplifier's slew help
  does, and then moves toward its target at the rate (target - gate) / TAU.
  SLEW and TAU are given for each range. Without release the gate decays
  with TAU_OFF, the clamp's time constant.
- LOR is set while VDD minus the gate is less than TRIP, as the detector
  sees the gate, and the timer counts it only while the model's supply
  monitor finds VDD up, as in the circuit.
- The release is the timer's, held off until VDD exceeds VDD_ON and again
  once VDD falls below VDD_OFF, or while VDDL is below 0.9 V.

8.2 Parameters
--------------

The model bench (``model/model_bench.py``, the ``model`` bench of
``signoff/cindr.toml``) takes the parameters from block runs at the corner
it is given: the core's cathode sweep on both ranges (ERROR, SLOPE,
GATE_DROP), the array alone with its gate swept at 1.0 V of drain
(BETA and VTH, a square law through the 10 mA and 50 mA points), the core's
release and clamp with the cathode held at 1.0 V (SLEW, DELAY, TAU,
TAU_OFF), the detector alone (TRIP) and the supply monitor alone under a
slow VDD ramp (VDD_ON, VDD_OFF). ``make model-params`` prints them at the
three corners. The tt column below comes from the run of section 5, and
the slow and fast columns from ``signoff sim signoff/cindr.toml model
--corner slow`` and ``--corner fast`` on commit 469ca74, the circuit of
section 5, outside CI (schematic blocks with the extracted array).

.. list-table::
   :header-rows: 1
   :widths: 16 38 12 11 11 12

   * - Parameter
     - Meaning
     - Unit
     - tt
     - slow
     - fast
   * - ERROR_LOW
     - 10 mA current at a 1.0 V cathode against the setting
     - \%
     - 0.4533
     - \-0.2550
     - 1.605
   * - ERROR_HIGH
     - 50 mA current at a 1.0 V cathode against the setting
     - \%
     - 0.05530
     - \-0.6637
     - 1.175
   * - SLOPE_LOW
     - 10 mA change for each volt of cathode
     - %/V
     - \-0.03870
     - \-0.06230
     - \-0.03660
   * - SLOPE_HIGH
     - 50 mA change for each volt of cathode
     - %/V
     - 0.004900
     - 0.004200
     - \-0.05680
   * - BETA
     - power FET gain factor
     - mA/V2
     - 138.0
     - 209.4
     - 101.8
   * - VTH
     - power FET threshold
     - V
     - 0.7618
     - 0.8806
     - 0.6531
   * - GATE_DROP
     - highest gate below VDD
     - mV
     - 34.98
     - 27.67
     - 48.34
   * - SLEW_LOW
     - gate slew after release, 10 mA
     - V/us
     - 1.470
     - 1.464
     - 1.528
   * - SLEW_HIGH
     - gate slew after release, 50 mA
     - V/us
     - 4.539
     - 4.506
     - 4.842
   * - DELAY
     - release to the start of the gate's rise
     - ns
     - 73.08
     - 66.44
     - 91.60
   * - TAU_LOW
     - settling time constant, 10 mA
     - ns
     - 272.6
     - 229.9
     - 286.4
   * - TAU_HIGH
     - settling time constant, 50 mA
     - ns
     - 236.1
     - 203.6
     - 267.9
   * - TAU_OFF
     - gate discharge through the clamp
     - ns
     - 89.66
     - 130.4
     - 55.17
   * - TRIP
     - gate below VDD where LOR is set
     - mV
     - 218.0
     - 238.0
     - 205.0
   * - VDD_ON
     - rising VDD that allows the release
     - V
     - 2.432
     - 2.507
     - 2.418
   * - VDD_OFF
     - falling VDD that stops it
     - V
     - 2.260
     - 2.343
     - 2.226

The model's defaults are the values of the tt column, rounded.
The model bench passes each corner's values to the model, so
``model_agreement`` does not depend on the defaults, but a chip-level user
should pass the values of the table. Two parameters are design values, not
measured: HELP_STOP (0.15), the current error below which the amplifier's
slew help stops, and VLOGIC_MIN (0.9 V), the logic rail below which the
release is held off. RATIO and SCALE_HIGH are the unit counts of the array
and the mirror.

8.3 Agreement with the transistors
----------------------------------

The model bench simulates the transistor function bench (both ranges,
cathode at 1.0 V, the logic acting) beside the model, which it runs in
Icarus on the same stimulus with the cathode held at 1.0 V. The
``model_agreement`` row compares the mean current over the last 2 us of
each enable pulse. The table below gives the bench's figures at the three
corners from the runs named in section 8.2. The row itself is judged at
tt, where CI gave 0.0411 %.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - 10 mA settled, model against transistors
     - +0.0411 %
     - +0.0233 %
     - +0.0546 %
   * - 50 mA settled, model against transistors
     - +0.0050 %
     - +0.0163 %
     - +0.1978 %
   * - 10 mA settling to 5 %, model / transistors
     - 1.12 / 1.32 us
     - 1.07 / 1.33 us
     - 1.08 / 1.30 us
   * - 50 mA settling to 5 %, model / transistors
     - 0.61 / 0.87 us
     - 0.57 / 0.77 us
     - 0.72 / 0.90 us
   * - highest cathode with LOR set on 10 mA, model / core
     - 0.026 / 0.020 V
     - 0.029 / 0.020 V
     - 0.020 / 0.020 V
   * - highest cathode with LOR set on 50 mA, model / core
     - 0.141 / 0.103 V
     - 0.157 / 0.114 V
     - 0.108 / 0.100 V

The settled current agrees closely because the model's ERROR comes from the
core's own DC sweep at 1.0 V, so the row shows that the whole circuit with
its logic, wiring and LED settles where the core does. The settling times
are each measured against the pulse's own settled value. On 10 mA the
model settles 0.20 us to 0.26 us sooner than the transistors. Below
compliance the square law, fitted in saturation, gives too little current
in the triode region at full gate drive, and the model flags LOR at a
cathode up to 43 mV higher than the core does. On commit 000dc14 the model
read 7.7 mA at tt at a 20 mV cathode against 8.7 mA and 8.8 mA from the
core, and 38.1 mA at 0.10 V on 50 mA against 43.9 mA from the core at
0.103 V. The curves below come from that run (model bench at tt, commit
000dc14) and were not remade on the circuit of section 5.

.. image:: plot_model.png
   :width: 800

9. Drawn array
==============

The array is 331 um by 198 um. Its 21 rows of 55 units at a pitch of
5.92 um by 10.4 um hold the 1000 power units and the sense unit at the
centre, with a ring of dummies tied to GND. The drain is a met4 plane and
the source a met5 plane over met3 columns, and the sense drain leaves the
centre row on its own met2 strap, under a met3 plate on GND that shields
it from the drain metal. ``layout/cindr_array.py`` draws it with
``klayout.db`` (``make layout``).

Magic extracts the array as 1155 devices (1000 power units, the sense unit
and 154 shorted dummies) with 19.9 pF of wiring capacitance, 29 fF of it
between SD and K, and merges nothing, so the array's own configuration
(``signoff/cindr_array.toml``) simulates every unit with its own mismatch
draw. The sink's benches use ``layout/reduce_array.py`` instead, which
collapses the 1000 power units into one ``m=1000 mult=1000`` line and keeps
every wiring capacitor. With ``mult``, the kit scales the single draw by
1/sqrt(1000), the spread of the sum of 1000 independent units, so the
accuracy rows keep the right statistics. The reason is run time: the
function bench with 1000 separate instances ran for over 20 minutes,
against about 80 s collapsed. The extraction is capacitance only.
``layout/bus_drop.py`` estimates the bus drops at 50 mA as 0.37 mV on the
source plane and 0.62 mV on the drain plane with a 20 um feed, so the drain
misses its 0.5 mV budget unless the cathode is fed over a wider area.

The array's own configuration gave the figures below in the run of
section 5 (extracted array, 30 samples a corner).

.. list-table::
   :header-rows: 1
   :widths: 34 18 12 12 12 12

   * - Check or row
     - Limit
     - tt
     - slow
     - fast
     - Standing
   * - DRC (KLayout deck and Magic's full rules)
     - 0 errors
     - 0
     -
     -
     - met
   * - LVS (Magic and netgen)
     - match
     - match
     -
     -
     - met
   * - array_ratio, 30 samples
     - at most 6 %
     - 1.77 %
     - 2.15 %
     - 1.55 %
     - met

.. image:: cindr_array.png
   :width: 800

10. Planted faults
==================

Each planted fault is a patch that sign-off applies to a copy of the
project, and each must turn a passing item into a failing one. The table
gives each fault and the item that caught it in the run of section 5.

.. list-table::
   :header-rows: 1
   :widths: 22 12 44 22

   * - Fault
     - Kind
     - Slip
     - Caught by
   * - ``mirror_range_units``
     - circuit
     - The reference mirror's range units are written as three units
       instead of four, so the 50 mA range sinks about 40 mA.
     - ``function_typical``
   * - ``detect_threshold_length``
     - circuit, model
     - The detector's threshold resistor is drawn 420 um long instead of
       240 um. The model's TRIP, taken from the detector alone, moves from
       218 mV to 401 mV at tt.
     - ``model_trip``
   * - ``sense_drain_short``
     - layout
     - The sense unit gets the drain patch of the other units in its row, so
       its drain lands on K and the sense drain strap is left open.
     - LVS of the drawn array
   * - ``timer_count_seven``
     - logic
     - The timer's count limit is seven instead of eight.
     - ``logic_bench``

In the run of section 5 the sink's configuration caught its three faults:
``function_typical`` read 19.4 % with the mirror fault, ``model_trip``
401 mV with the detector fault and ``logic_bench`` 13 failed checks with
the timer fault. The array's configuration caught the layout fault by
LVS.

11. What was run and what was not
=================================

The following were not run, or not in full.

- The 300-sample accuracy runs (section 5.3) come from a circuit before
  the fixes of DR15 to DR26 and were not run again.
- ``recovery_peak`` is missed and out of reach (design review record,
  DR25). It carries the records of three attempts in
  ``signoff/cindr.toml`` and stays in ``signoff/pending``.
- ``recovery_return_peak`` is missed after three recorded attempts at the
  wind-up bound and stays in ``signoff/pending`` with its best figure. The
  settling target of 1.6 us is missed at fast and is listed too.
- The gate level below the array's threshold while REL is low (DR22) was
  built, failed ``supplies_off`` and ``fault_off``, and was withdrawn, so G
  still waits at 0 V in standby.
- DR27 (a missing reference with EN high) and DR28 (the keep-alive's
  match) are open, as is DR21's supply sensitivity of the 10 mA range.
- DR31 is open. Its cases (sections 2, 3.2 and 4) were run outside the
  project's benches, no row holds them, and the documents give what was
  seen in words, without its figures. Of them, a logic rail above 1.8 V
  near the minimum supply in the cold lies outside the operating
  conditions of section 4.
- The stretch rows ``accuracy_10ma_stretch`` and ``accuracy_10ma_sigma``
  are missed (section 5.1).
- The supply monitor's thresholds, response, hold and current (section 2)
  come from runs of the monitor alone outside the project's benches, with
  no mismatch. The monitor's mismatch was not run.
- A RANGE change with EN high, outside the pin's rule, is not benched. It
  was run once outside CI at tt, slow and fast (section 3.2), on a circuit
  before the gain change of DR30, and not repeated.
- The drain clamp's DC figures (section 2) come from runs of the clamp
  alone outside the project's benches.
- The 1 ms VDD ramps of ``make ramps`` run outside CI, and their figures
  (section 5.2) come from the circuit before the fixes of DR22 to DR26.
- The wire resistance of the array is not extracted, and its bus drops are
  an estimate.
- Neither loop gain was checked for encirclement on a Nyquist plot. The
  margins are read at the first unity crossing, both loop gains start near
  0 degrees (section 6), and the transient benches settle at every corner.
- Of the typical curves (section 6) only the enable curve was remade on
  the circuit of section 5.
- The model is held to the transistors on the settled current at tt alone
  in CI. Its settling and its current below compliance are compared in
  section 8.3 only, outside CI.
- The timer's routed netlist was not simulated at gate level, and its GDS
  was not checked by KLayout or Magic. The flow's router and antenna checks
  are the only layout checks of the timer.
