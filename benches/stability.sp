* CINDR stability: regulation and equalizer loops, each broken in turn
.include $ROOT/benches/harness.spice

.param range_high=0 cathode_high=0 wiring=10n

XPOWER VDD VDDL IREF cindr_power

* ---------------------------------------------------------------------------
* Logic levels
* ---------------------------------------------------------------------------
VHIGH  HIGHS 0    {vlogic}
VRANGE RNGS  0    {range_high * vlogic}
XDREL  HIGHS RELP cindr_drive
XDRNG  RNGS  RNGP cindr_drive
XBREL  RELP  0 0 VDDL VDDL REL   sky130_fd_sc_hd__buf_2
XBRNG  RNGP  0 0 VDDL VDDL RANGE sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Core, wired as cindr_core with a probe in each loop
* ---------------------------------------------------------------------------
* The regulation probe sits between the amplifier output and the array gate,
* the equalizer probe between the sense drain and the equalizer's sense input.
* Each probe is a series voltage source and a current injector (Middlebrook's
* double injection); the one not in use has both sources at zero.
xarray     K     SD    GA     0                             cindr_array
xmirror    IREF  IREG  IRNG   IBEQ  IBREG IBDET 0           cindr_mirror
xregota    VDD   A     IREG   IRNG  IBREG RANGE REL   GO    0     cindr_regota
xequalizer VDD   K     SD     SDS   A     IBEQ  REL   0       cindr_equalizer
xpulldown  VDD   GA    REL    0                             cindr_pulldown
xdetect    VDD   VDDL  GA     IBDET LOR   0                 cindr_detect
CWIREG     IREG  0 40f
CWIRNG     IRNG  0 40f
CWIBEQ     IBEQ  0 40f
CWIBREG    IBREG 0 40f
CWIBDET    IBDET 0 40f
CWGATE     GA    0 200f
CWLOR      LOR   0 20f

VZREG  GA    GO   dc 0 ac 0
IZREG  0     GO   dc 0 ac 0
VZEQ   SDS   SD   dc 0 ac 0
IZEQ   0     SD   dc 0 ac 0

* ---------------------------------------------------------------------------
* LED and cathode bias
* ---------------------------------------------------------------------------
* A DC-only servo through 1 F sets the LED supply so that the cathode sits at
* the chosen compliance end while the LED carries the sink current, so the
* loops see the LED's own small-signal impedance.
XLED   VLED  K    cindr_led wiring={wiring}
VKSET  KSET  0    {cathode_high ? vdd - 1.5 : 0.4}
GSERVO 0     SERVO KSET K 1
CSERVO SERVO 0    1
RSERVO SERVO 0    1e9
ELED   VLED  0    SERVO 0 1

.control
set num_threads=1
foreach rng 0 1
  foreach end 0 1
    foreach wire 10n 1u
      alterparam range_high=$rng
      alterparam cathode_high=$end
      alterparam wiring=$wire
      reset

      * regulation loop
      alter vzreg acmag=1
      ac dec 20 1k 100meg
      wrdata stability_regulation_range{$rng}_cathode{$end}_{$wire}_v.dat v(go) v(ga)
      alter vzreg acmag=0
      alter izreg acmag=1
      ac dec 20 1k 100meg
      wrdata stability_regulation_range{$rng}_cathode{$end}_{$wire}_i.dat i(vzreg)
      alter izreg acmag=0

      * equalizer loop
      alter vzeq acmag=1
      ac dec 20 1k 100meg
      wrdata stability_equalizer_range{$rng}_cathode{$end}_{$wire}_v.dat v(sd) v(sds)
      alter vzeq acmag=0
      alter izeq acmag=1
      ac dec 20 1k 100meg
      wrdata stability_equalizer_range{$rng}_cathode{$end}_{$wire}_i.dat i(vzeq)
      alter izeq acmag=0
    end
  end
end
.endc
.end
