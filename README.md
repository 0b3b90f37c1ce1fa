# Ibastil

Ibastil is an EMI-hardened precision operational amplifier for the sensor
inputs of automotive smart-power chips, built in IHP SG13G2 on the 3.3 V
sg13_hv devices. Its input stage is a PMOS pair driven through NMOS source
followers. A MIM capacitor across each follower (CB) matches the follower's
capacitive divider to its transconductance divider, and a MIM from each pair
gate to the tail (CT) makes the tail follow the mean of the two gates. A 400 mV
interferer on the input pin then shifts the output of the unity-gain follower
by a few millivolts, where a plain PMOS pair of the same size shifts by
several times as much. The second stage is a class-A NMOS common-source stage
with a PMOS current-source load and RC Miller compensation.

## Block diagram

```
                       VDD
                        |
                 MT tail source (PB)            stage1_load
                        |
                      TAIL ---- CW (wells, estimate)
             CT2 ______/ \______ CT1
                |                 |
  INP -> MF2 -> G2 -> MP2   MP1 <- G1 <- MF1 <- INN       emi_core
   CB2 across MF2   |         |         CB1 across MF1
   MS2 sink (NS)    D2       D1        MS1 sink (NS)
                    |         |
                    M4 <----- M3 (diode)
                    |
                    D2 -> M6 -> OUT <- M7 (PB)             stage2
                     \__ Cc __ Rz __/

  IBIAS -> input diode, RC filter, PB mirror               bias_gen
  beta-multiplier with start-up -> NS; EN inverters -> ENB
```

| Pin | Direction | Use |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | ground | 0 V and p-substrate |
| INP, INN | input | common mode at VDD/2, signal DC to 100 kHz |
| OUT | output | drives 20 pF in parallel with 10 kOhm to VDD/2 |
| IBIAS | input | 10 uA sunk to VSS, about one NMOS Vgs above it |
| EN | input | high enables; low turns every branch off and leaves OUT high impedance |

## Results

All figures come from the sign-off run that `.ci/run` made on a clean clone
on 2026-12-24 (`signoff run signoff/ibastil.toml` inside `make check`), on
the schematic, with estimated wire loads. The typical corner is tt, 3.3 V, 27 C.
The worst corner is the worst of tt, ss_cold (3.0 V, -40 C), ss_hot (3.0 V,
125 C) and ff_hot (3.6 V, 125 C). Nothing is extracted yet.

| Row | Limit | Typical | Worst | Worst at | Bench |
|---|---|---|---|---|---|
| EMI offset, 400 mV, 3 MHz | at most 50 mV | 0.82 mV | 0.99 mV | ff_hot | emi_3mhz |
| EMI offset, 400 mV, 100 MHz | at most 50 mV | 2.94 mV | 3.37 mV | ff_hot | emi_100mhz |
| EMI offset, 400 mV, 800 MHz | at most 50 mV | 3.32 mV | 3.67 mV | ff_hot | emi_800mhz |
| EMI offset, 800 mV, worst frequency (stretch) | at most 150 mV | 26.1 mV | 26.1 mV | tt | emi_800mv |
| Worst EMI offset over the conventional pair's (stretch) | at most 0.333 | 0.152 | 0.206 | ff_hot | emi_compare |
| Input noise at 100 kHz | at most 25 nV/rtHz | 18.6 nV/rtHz | 24.6 nV/rtHz | ss_hot | noise |
| Offset sigma, 30 mismatch samples | at most 2.5 mV | 1.09 mV | | tt only | offset |
| Open-loop DC gain, rated load | at least 65 dB | 71.6 dB | 68.8 dB | ss_hot | loopgain |
| Gain-bandwidth | at least 4 MHz | 7.71 MHz | 5.45 MHz | ss_hot | loopgain |
| Follower phase margin | at least 55 deg | 76.6 deg | 69.0 deg | ff_hot | loopgain |
| Supply current | at most 1.0 mA | 0.80 mA | | tt only | supply |
| Least saturation margin, input stage | at least 0 mV | 585 mV | 437 mV | ff_hot | headroom |
| Follower tracking error, 10 kHz | at most 5 mV | 0.42 mV | 0.68 mV | ss_hot | follower |
| Start-up after a 1 us or 1 ms ramp | at most 20 us | 0.73 us | 1.20 us | ss_hot, 1 us | startup |
| CT residual (reported) | none | 0.03 % | -15.6 % | ss_hot | ct_balance |

The model's agreement with the transistors is not measured yet, because the
model is not built. `signoff/pending` lists it with every other part of the
specification that is still to come, and CI prints that list.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice
45, xschem, Python 3 with numpy and pytest, and the sign-off command
`signoff`, which judges every row of the specification. Only a last line of
`SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`. The model will add scipy
and matplotlib, which PyPI serves, so no stand-in is needed.

```
make          # netlist the leaf cells and print the three EMI offsets at typical
make check    # run the tests and signoff run on every configuration in signoff/
```

`make` writes the netlists to `build/netlist/` and runs emi_3mhz, emi_100mhz
and emi_800mhz at tt through `signoff sim`. While you work on one bench, run
`signoff sim signoff/ibastil.toml BENCH --corner tt`.

## Files

| Path | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics (bias_gen, emi_core, stage1_load, stage2, conv_pair); `bias_gen.sch` is typed out by `bias_gen_sch.py` |
| `spice/` | the IP (`ibastil.spice`) and the conventional reference (`conv_amp.spice`) |
| `benches/` | ngspice decks, their post scripts and the expected live bias currents per corner |
| `model/` | the offset extraction (raw reader, EMI offset, time-domain measurements) |
| `tests/` | pytest cases; their inputs are written to `tests/cases/`; planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design notes |

## Continuous integration

`.ci/run` installs the Debian and Python packages that the project uses,
checks that ngspice, xschem, signoff and the kit are there, prints the pending
list and runs `make check`. On a clean clone with an empty HOME it took 3 min
39 s on 8 cores on 2026-12-24, of which `make check` took 216 s, within the
20 minutes that a whole sign-off run may take.
