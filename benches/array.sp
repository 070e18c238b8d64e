* CINDR array: power-to-sense current ratio of the array alone
.param iset=10m
.param ktop={vdd - 1.5}

* ---------------------------------------------------------------------------
* Drains
* ---------------------------------------------------------------------------
* The sweep variable runs from 0 to 1 and maps onto 0.4 V to VDD - 1.5 V.
* The sense drain follows the power drain exactly.
VSWEEP SWEEP 0    0
BK     KS    0    V = 0.4 + V(SWEEP) * (ktop - 0.4)
VPOWER KS    K    0
ESENSE SDS   0    K 0 1
VSENSE SDS   SD   0

* ---------------------------------------------------------------------------
* Gate servo
* ---------------------------------------------------------------------------
* A loop gain of several hundred holds the power current within a fraction
* of a percent of iset. Only the ratio is judged, so the residue is harmless.
BGATE  G     0    V = 1.5 + 1e4 * (iset - i(vpower))

XDUT   K SD G 0 cindr_array

.control
set num_threads=1
save i(vpower) i(vsense) v(g)

* 10 mA
dc vsweep 0 1 0.05
let ratio = i(vpower) / i(vsense)
let err = abs(ratio / 1000 - 1) * 100
let worst = vecmax(err)
let current = mean(i(vpower)) * 1000
echo "ratio_err_10ma_pct = $&worst"
echo "power_10ma_ma = $&current"
let low = worst

* 50 mA
alterparam iset=50m
reset
dc vsweep 0 1 0.05
let ratio = i(vpower) / i(vsense)
let err = abs(ratio / 1000 - 1) * 100
let worst = vecmax(err)
let current = mean(i(vpower)) * 1000
echo "ratio_err_50ma_pct = $&worst"
echo "power_50ma_ma = $&current"
let both = worst
if dc1.low > worst
  let both = dc1.low
end
echo "ratio_err_pct = $&both"
.endc
.end
