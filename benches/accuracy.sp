* CINDR accuracy: sink current over the compliance range, both ranges
.include $ROOT/benches/harness.spice
.include $ROOT/spice/cindr_core.spice

.param range_high=0

XPOWER VDD VDDL IREF cindr_power

* ---------------------------------------------------------------------------
* Logic levels
* ---------------------------------------------------------------------------
* REL and RANGE come from kit buffers on the logic rail, as from the timer.
VHIGH  HIGHS 0    PWL(0 0 2u 0 2.005u {vlogic})
VRANGE RNGS  0    {range_high * vlogic}
XDREL  HIGHS RELP cindr_drive
XDRNG  RNGS  RNGP cindr_drive
XBREL  RELP  0 0 VDDL VDDL REL   sky130_fd_sc_hd__buf_2
XBRNG  RNGP  0 0 VDDL VDDL RANGE sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Cathode staircase
* ---------------------------------------------------------------------------
* REL rises at 2 us. The sweep variable then climbs from 0 to 1 in 20 steps
* of 4 us, each a 1 us ramp, mapped onto 0.4 V to VDD - 1.5 V, and each of
* the 21 levels is read over its last 0.5 us. DC sweeps of the whole loop
* settled, at the fast corner on 50 mA with mismatch, on points with the
* sink off or 25 % low that a transient from enable did not reach, so the
* sweep is a transient.
VSWEEP SWEEP 0    PWL(0 0 8.5u 0 9.5u 0.05 12.5u 0.05 13.5u 0.10 16.5u 0.10 17.5u 0.15
+ 20.5u 0.15 21.5u 0.20 24.5u 0.20 25.5u 0.25 28.5u 0.25 29.5u 0.30 32.5u 0.30 33.5u 0.35
+ 36.5u 0.35 37.5u 0.40 40.5u 0.40 41.5u 0.45 44.5u 0.45 45.5u 0.50 48.5u 0.50 49.5u 0.55
+ 52.5u 0.55 53.5u 0.60 56.5u 0.60 57.5u 0.65 60.5u 0.65 61.5u 0.70 64.5u 0.70 65.5u 0.75
+ 68.5u 0.75 69.5u 0.80 72.5u 0.80 73.5u 0.85 76.5u 0.85 77.5u 0.90 80.5u 0.90 81.5u 0.95
+ 84.5u 0.95 85.5u 1.00 88.5u 1.00)
BK     KS    0    V = 0.4 + V(SWEEP) * ({vdd} - 1.9)
VPROBE KS    K    0

XCORE  VDD VDDL 0 K IREF RANGE REL LOR cindr_core

.control
set num_threads=1
save i(vprobe) v(k)
foreach name 10ma 50ma
  if $name = 50ma
    alterparam range_high=1
    reset
  end
  tran 10n 88.5u
  let step = 0
  while step < 21
    let stop = 8.5u + 4u * step
    let inside = (time ge stop - 0.5u) and (time le stop)
    let sweep = 0.05 * step
    let isink = mean(i(vprobe) * inside) / mean(inside)
    let cathode = mean(v(k) * inside) / mean(inside)
    * The first level starts the file afresh, so a reused run folder keeps
    * no levels of an earlier run.
    if step = 0
      echo $&sweep $&isink $&sweep $&cathode > accuracy_{$name}.dat
    else
      echo $&sweep $&isink $&sweep $&cathode >> accuracy_{$name}.dat
    end
    let step = step + 1
  end
end
.endc
.end
