* CINDR stability: regulation and equalizer loops, each broken in turn
.include $ROOT/benches/harness.spice

* signoff supplies only the cells that a deck instantiates by name, and this
* deck wires the equalizer's parts instead, so it reads their file itself.
.include $ROOT/spice/cindr_equalizer.spice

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
* Each probe is a series voltage source and a current injector (Middlebrook's
* double injection), and the one not in use has both sources at zero. The
* regulation probe sits between the amplifier output and the array gate.
* The equalizer is wired from its parts so that its probe can sit between
* the OTA output and the sense cascode gate, which carries both of its
* paths. Broken at the sense input, the loop stayed closed through the
* cathode input, the regulation loop and the LED, and the bench read the
* inverse of that path's gain, starting near -180 deg.
xarray     K     SD    GA     0                             cindr_array
xmirror    IREF  IREG  IRNG   IBEQ  IBREG IBDET IBPD  0     cindr_mirror
xregota    VDD   A     IREG   IRNG  IBREG RANGE REL   GO    0     cindr_regota
xpulldown  VDD   GA    REL    IBPD  0                       cindr_pulldown
xdetect    VDD   VDDL  GA     IBDET LOR   0                 cindr_detect

* equalizer parts, the sense input joined to SD as in the core
xeqota     VDD   K     SD     EQO   IBEQ  0                 cindr_equalizer_ota
xeqcascode VDD   A     EQG    SD    0                       cindr_equalizer_cascode
xeqkeep    VDD   A     SD     IBEQ  REL   0                 cindr_equalizer_keepalive

CWIREG     IREG  0 40f
CWIRNG     IRNG  0 40f
CWIBEQ     IBEQ  0 40f
CWIBREG    IBREG 0 40f
CWIBDET    IBDET 0 40f
CWIBPD     IBPD  0 40f
CWGATE     GA    0 200f
CWLOR      LOR   0 20f

VZREG  GA    GO   dc 0 ac 0
IZREG  0     GO   dc 0 ac 0
VZEQ   EQG   EQO  dc 0 ac 0
IZEQ   0     EQO  dc 0 ac 0

* ---------------------------------------------------------------------------
* LED and cathode bias
* ---------------------------------------------------------------------------
* The LED supply is computed from the setting, the cathode target and the
* LED model at the run's temperature, as in the settling bench, so the
* cathode sits at the chosen compliance end while the LED carries the sink
* current and the loops see the LED's own small-signal impedance. A servo
* here let the operating point settle with the cathode at 0 V and the gate
* at VDD at the fast corner.
.param kset_v={cathode_high ? vdd - 1.5 : 0.4} iset_a={range_high ? 50m : 10m}
XLED   VLED  K    cindr_led wiring={wiring}
BLED   VLED  0    V = kset_v + 2.1 * iset_a + 2 * 8.617333e-5 * (temper + 273.15) * ln(iset_a /
+ (1.5e-17 * pow((temper + 273.15) / 300.15, 1.5) * exp(((temper + 273.15) / 300.15 - 1) * 1.9 /
+ (2 * 8.617333e-5 * (temper + 273.15)))) + 1)

* The operating points are solved to 1 pA. At the 1 nA of the transient
* benches the solver stopped on points where the equalizer's gain read 6,
* at the fast corner on 50 mA with 1 uH.
.options abstol=1e-12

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
      ac dec 20 10 100meg
      wrdata stability_regulation_range{$rng}_cathode{$end}_{$wire}_v.dat v(go) v(ga)
      alter vzreg acmag=0
      alter izreg acmag=1
      ac dec 20 10 100meg
      wrdata stability_regulation_range{$rng}_cathode{$end}_{$wire}_i.dat i(vzreg)
      alter izreg acmag=0

      * equalizer loop
      alter vzeq acmag=1
      ac dec 20 10 100meg
      wrdata stability_equalizer_range{$rng}_cathode{$end}_{$wire}_v.dat v(eqo) v(eqg)
      alter vzeq acmag=0
      alter izeq acmag=1
      ac dec 20 10 100meg
      wrdata stability_equalizer_range{$rng}_cathode{$end}_{$wire}_i.dat i(vzeq)
      alter izeq acmag=0
    end
  end
end
.endc
.end
