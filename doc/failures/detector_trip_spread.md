# Detector: trip point and its spread

## Failure
The detector tripped 372 mV below VDD at tt, 403 mV at slow and 356 mV at fast (detect bench, schematic), against the specification's 300 mV. Scaling the threshold resistor alone to about 250 kOhm gave a slow-corner spread of 8.7 mV sigma, and the worst of 30 samples reached 290.6 mV (detect bench, slow, 30 samples, schematic).

## Cause
The threshold was 370 kOhm times 1.05 uA. The spread came from the small input followers, pair and PMOS loads (W = 4 um to 10 um at L = 2 um) and from the threshold current copies at WL = 64 um2.

## Fix
The threshold resistor is now about 270 kOhm, the followers and pair are 20/4 um, the loads 8/8 um and 12/8 um, and the bias copies 5/20 um. Over 30 samples the rising trip lies from 221 mV to 238 mV at fast, 235 mV to 254 mV at tt and 255 mV to 277 mV at slow, with sigma 3.6 mV to 4.6 mV and a hysteresis of 47 mV to 65 mV (detect bench, each corner, 30 samples, schematic).

## Crossed corners
With ff devices and high-resistance passives at 5.5 V and 85 C the trip reached 326 mV, and with ss devices at 5.5 V and -40 C 301 mV, because the threshold is a resistor times a current from the reference, and the resistor's sheet moves with the passives but the reference does not (make crossed, commit 724e98d). The resistor was shortened from about 270 kOhm to about 245 kOhm. Over 30 samples the trip now lies from 197 mV to 214 mV at fast, 210 mV to 228 mV at tt and 229 mV to 249 mV at slow (CI run of commit 02417fd), and at most 293 mV at the four crossed corners, with the lowest, 164 mV, at ss with low-resistance passives (make crossed's detect bench on commit 02417fd, outside CI; schematic).
