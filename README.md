# kokil-hit

kokil-hit is a self-calibrating electron-hit channel for a direct-detection pixel chip in scanning
electron microscopes, in SKY130 at 1.8 V (1.62 to 1.98 V) over 0 to 70 C. A floating electrode on a
0.5 pF MIM capacitor is read against a matched, shielded reference capacitor by one NMOS pair, so
reset feedthrough and supply coupling cancel in one phase. The reference precharges 20 mV lower, and
a StrongARM latch clocked at 20 kHz flags the hit once the electrode has lost 20 mV. A 6-bit current
trim DAC in the preamp loads, set at power-up by a successive-approximation search in SystemVerilog,
nulls the offset. A beta multiplier biases the channel.

```
 elec --[Cs]--+--> preamp --> StrongARM + SR --> hit
 eref --[Cr]--+      ^  ^           ^ clk
   reset switches    |  +-- trim DAC <-- t0..t5 <-- kokil_cal (SAR)
                     +----- bias (beta multiplier)
```

## Status

The blocks are first-cut schematics. The channel has not yet run whole on transistors, and no row of
the specification is met yet. Every open row and part stands in signoff/pending.

| figure | value | run |
|---|---|---|
| preamp gain, tt / ss_cold / ff_hot | 8.9 / 8.5 / 9.1 | preamp_probe bench with the DAC, schematic |
| trim code step, tt / ss_cold / ff_hot | 0.446 / 0.361 / 0.563 mV | preamp_probe bench, schematic |

## Use

    make cosim                                    # the logic's library for d_cosim, into build/
    signoff sim signoff/kokil.toml BENCH --corner tt
    python3 -m unittest discover -s tests/unit    # tests of the bench measurements

`signoff` is a tool that the project needs. Only its last line SIGNOFF PASS means signed off.
