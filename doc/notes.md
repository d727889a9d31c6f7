# Design notes

## Preamp output level too high at ff_hot

With pfet_01v8_lvt diode loads of 1 x 4 um and two bleeders a side, the preamp outputs sat at
1.37 V at ff_hot (schematic, preamp_probe bench, trim DAC absent, vbn from a 1 uA bench reference).
That leaves the PMOS-input latch about 0.6 V of source-gate voltage at 1.98 V. The cause is the low
diode current once the bleeders take most of the branch. We lengthened the diodes to 1 x 8 um, which
raises their source-gate voltage. The outputs are now 0.59 V (ss_cold), 0.89 V (tt) and 1.22 V
(ff_hot), and the gain is 10 to 11.6 (same bench, without the DAC).

## Trim LSB too large

With the unit reference diode made of eight unit sources, the code step was 0.558 mV at tt
(preamp_probe bench with the DAC, schematic), above the 0.42 to 0.46 mV of the plan. We made the
diode ten unit sources, so each unit carries a tenth of the 65 nA reference. The same bench then gave
0.446 mV at tt, 0.361 mV at ss_cold and 0.563 mV at ff_hot, with a range of +-14.0, +-11.4 and
+-17.7 mV. The ff_hot step is above the 0.5 mV of the plan and is still open.
