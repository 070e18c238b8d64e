# Stability bench: the equalizer loop was broken where a second path closes

## Failure
The stability bench broke the equalizer loop between SD and the OTA's sense input (SDS). Its reading did not look like a loop gain. At 1 kHz, the lowest frequency of the sweep then, it was 14.2 dB and 35.9 dB near -180 deg at a 0.4 V cathode, and 63.6 dB and 71.5 dB at -153 deg to -169 deg at VDD - 1.5 V, on 50 mA and 10 mA (stability bench, tt, schematic with the extracted array). The margins at the unity crossing still looked healthy, 57.1 deg at worst.

## Cause
With the sense input broken, the OTA's cathode input still sees SD through a second path: a change of SD moves the sense current, the regulation loop moves the power current, and the LED moves K. The bench therefore read A / (1 - A Q), with Q the gain from SD to K, which for A Q far above 1 is about -1/Q and holds a right-half-plane pole. The CINDR design review, DR19, gives the analysis.

## Fix
The bench wires the equalizer's OTA, sense cascode and keep-alive itself, with SDS joined to SD as in the core, and breaks the loop between the OTA output and the sense cascode gate, which both paths share. The loop gain now starts at 77 dB to 81 dB near 0 deg at 10 Hz at tt, and the worst margins are 57.0 deg, 63.7 deg and 52.9 deg at tt, slow and fast, and 65.6 deg at slow and 5.5 V (stability bench of commit 8f18d2b, schematic with the extracted array). The sweep starts at 10 Hz instead of 1 kHz so that the flat part of both loop gains is shown, and the bench's figure reader now fails any loop gain that starts more than 90 deg from 0 deg.

signoff supplies only the cells that a deck instantiates by name, so with the parts wired directly the first run stopped on an unknown subcircuit. The deck now includes the equalizer's file itself, and signoff no longer lists the equalizer among the schematic blocks of that run.
