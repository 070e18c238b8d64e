* ---------------------------------------------------------------------------
* cindr_core.spice  Analog core of the LED current sink
* ---------------------------------------------------------------------------

.subckt cindr_core VDD VDDL GND K IREF RANGE REL LOR

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------
xarray     K     SD    G      GND                             cindr_array
xmirror    IREF  IREG  IRNG   IBEQ  IBREG IBDET IBPD GND      cindr_mirror
xregota    VDD   A     IREG   IRNG  IBREG RANGE REL   G     GND     cindr_regota
xequalizer VDD   K     SD     SD    A     IBEQ  REL   GND     cindr_equalizer
xpulldown  VDD   G     REL    IBPD  GND                       cindr_pulldown
xdetect    VDD   VDDL  G      IBDET LOR   GND                 cindr_detect
xkclamp    K     G     GND                                   cindr_kclamp

* ---------------------------------------------------------------------------
* Wire estimates between blocks
* ---------------------------------------------------------------------------
CWIREG   IREG  GND 40f
CWIRNG   IRNG  GND 40f
CWIBEQ   IBEQ  GND 40f
CWIBREG  IBREG GND 40f
CWIBDET  IBDET GND 40f
CWIBPD   IBPD  GND 40f
CWGATE   G     GND 200f   $ gate feed from the amplifier to the array edge
CWLOR    LOR   GND 20f

.ends cindr_core
