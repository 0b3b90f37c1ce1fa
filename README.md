# Ibastil

Ibastil is an EMI-hardened precision operational amplifier for the sensor
inputs of automotive smart-power chips, built in IHP SG13G2 on the 3.3 V
sg13_hv devices. Its input stage is a PMOS pair driven through NMOS source
followers. A MIM capacitor across each follower (CB) matches the follower's
capacitive divider to its transconductance divider, and a MIM from each pair
gate to the tail (CT) makes the tail follow the mean of the two gates. A 400 mV
interferer on the input pin then shifts the output of the unity-gain follower
by about 2.7 mV at most, against a limit of 50 mV. The second stage is a class-A
NMOS common-source stage with a PMOS current-source load and RC Miller
compensation. The input stage (emi_core) is drawn in Magic, and every row is
simulated on its extracted layout.

## Block diagram

```
                       VDD
                        |
                 MT tail source (PB)            stage1_load
                        |
                      TAIL ---- CW (pair wells, from the drawn wells)
             CT2 ______/ \______ CT1
                |                 |
  INP -> MF2 -> G2 -> MP2   MP1 <- G1 <- MF1 <- INN       emi_core (drawn)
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
| INP, INN | input | common mode at VDD/2, signal DC to 100 kHz; the input stage stays saturated down to VDD/2 - 0.45 V |
| OUT | output | drives 20 pF in parallel with 10 kOhm to VDD/2 |
| IBIAS | input | 10 uA sunk to VSS, about one NMOS Vgs above it |
| EN | input | high enables; low turns every branch off and leaves OUT high impedance |

## Results

All figures come from `signoff run` on `signoff/ibastil.toml` and
`signoff/emi_core.toml`, inside `make check` of the `.ci/run` that the last
section names. The input core (emi_core) is its extracted layout with wiring
capacitance. bias_gen, stage1_load and
stage2 are schematics with estimated wire loads, which is why signoff's
status reads "on the schematic". The typical corner is tt, 3.3 V, 27 C. The
worst corner is the worst of tt, ss_cold (3.0 V, -40 C), ss_hot (3.0 V,
125 C) and ff_hot (3.6 V, 125 C). Every binding row holds at its worst corner
with at least 20 % margin (2 dB for gain, 5 degrees for phase margin).

| Row | Limit | Typical | Worst | Worst at | Bench |
|---|---|---|---|---|---|
| EMI offset, 400 mV, 3 MHz | at most 50 mV | 0.20 mV | 0.54 mV | ss_hot | emi_3mhz |
| EMI offset, 400 mV, 100 MHz | at most 50 mV | 2.42 mV | 2.72 mV | ff_hot | emi_100mhz |
| EMI offset, 400 mV, 800 MHz | at most 50 mV | 2.20 mV | 2.71 mV | ff_hot | emi_800mhz |
| EMI offset, 800 mV, worst frequency (stretch) | at most 150 mV | 24.5 mV | 34.8 mV | ss_hot | emi_800mv |
| Worst EMI offset over the conventional pair's (stretch) | at most 0.333 | 0.106 | 0.147 | ff_hot | emi_compare |
| Input noise at 100 kHz | at most 25 nV/rtHz | 14.7 nV/rtHz | 19.4 nV/rtHz | ss_hot | noise |
| Offset sigma, 30 mismatch samples | at most 2.5 mV | 0.86 mV | | tt only | offset |
| Open-loop DC gain, rated load | at least 65 dB | 74.4 dB | 69.9 dB | ss_hot | loopgain |
| Gain-bandwidth | at least 4 MHz | 9.70 MHz | 6.58 MHz | ss_hot | loopgain |
| Follower phase margin | at least 55 deg | 84.3 deg | 71.9 deg | ff_hot | loopgain |
| Supply current | at most 1.0 mA | 0.798 mA | | tt only | supply |
| Least saturation margin, input stage | at least 0 mV | 604 mV | 405 mV | ss_hot | headroom |
| Follower tracking error, 10 kHz | at most 5 mV | 0.28 mV | 0.43 mV | ss_hot | follower |
| Start-up after a 1 us or 1 ms ramp | at most 20 us | 0.74 us | 1.21 us | ss_hot, 1 us | startup |
| CT residual in the follower drive (reported) | none | -45.8 % | -55.0 % | ss_hot | ct_balance |
| Input capacitance at 800 MHz (reported) | none | 2.36 pF | 2.47 pF | ss_hot | input_cap |
| Pin amplitude at 800 MHz over the generator's (reported) | none | 0.850 | 0.840 | ss_hot | input_cap |
| Phase margin, gain of 2 with 100 kOhm feedback (reported) | none | 24.6 deg | 21.6 deg | ff_hot | gain2 |
| Core follower flatness, 800 MHz over 1 MHz (emi_core alone) | 1.05 to 1.2 | 1.103 | 1.089, 1.137 | ff_hot, ss_hot | core_flatness |
| Model against transistors, 200 mV at 100 MHz | at most 3 dB | 0.34 dB | 1.06 dB | ss_cold | model |

The drawn core passes the kit's DRC with no error and matches its schematic
in LVS (`signoff/emi_core.toml`, which ends in SIGNOFF PASS). It measures
157.5 um by 322.2 um. The project's own measurement of LU.b and of the
wide-metal spacing rules finds the farthest N+ area 7.4 um from a substrate
tie and no violation (`layout/rule_check.py` in `make check`).

A cap_cmim from each input pin to TAIL (CX1 from INN, CX2 from INP, 1.25 pF
each, bottom plates on the pins) supplies the charge that TAIL's own load
would otherwise take from the gates, so TAIL follows the gates' mean to 0.97
at 100 MHz (hc in the model bench, 0.91 without CX). The pair wells were
also tightened (CW 159 fF, from 193 fF). The ratio to the conventional pair,
a stretch row, is now met at every corner (0.025 to 0.147 against 0.333).
The conventional pair is a schematic with the core's pair, mirror and dummy
sizes, the same dummy wells on VDD and the same CW, and
`tests/test_conv_pair.py` holds the two netlists equal. Normalized to each
amplifier's pin amplitude squared (ratio_pin) the ratio is 0.034 to 0.187,
because CX loads the pin: INP receives 0.84 to 0.86 of the generator's
amplitude at 800 MHz, against 0.98 for the conventional pair. CW is an
estimate from the drawn wells, because neither the kit's models nor Magic's
extraction carry it. Its sensitivity was recorded on the core before CX
(`make cw-sensitivity`, Crossings document) and is still to be run again.

The model's equations also size a further step, a capacitor from each G to
VSS (CG) with CX at 6 to 8 units, which brought the worst offset to 2.63 mV on
a trial with more margin against CW (Design notes). It is not drawn. In a
gain of 2 with 100 kOhm feedback the input capacitance (2.4 to 3.2 pF) and
the 50 kOhm of the divider leave a phase margin of only 21.6 to 27.5 deg, so
you should put a capacitor of a few pF across the feedback resistor or use
lower resistances. That remedy has not been simulated here.

The datasheet (`doc/datasheet.rst`) gives the electrical characteristics
over the four corners and the main curves, for you as the integrator.

## Error and noise model

The model (`model/`) computes the EMI offset as a sum of signed terms. Each
transistor of the input stage, the tail and the output stage carries a DC
current of A^2/4 Re(H^H G H), where H are the transfers from the generator to
its nets and G its second derivatives against those nets, and the loop turns
that current into a shift of OUT through the DC transfer from a current
across the device. The transfers come from AC runs of the follower with the
extracted core at the corner, and the second derivatives from each device
alone at the operating point read from the nets. The model bench
(`benches/model_bench.py`, the `model` bench) also computes the offset sigma
from the kit's mismatch figures and the input noise device by device, and
runs a 200 mV, 100 MHz transient of the whole amplifier, which must settle to
0.02 mV, to compare.

| Corner | Pair | Mirror | Follower | Output stage | Model | Transistors | Agreement | A^2 law holds to |
|---|---|---|---|---|---|---|---|---|
| tt | -0.71 mV | -0.01 mV | +0.17 mV | -0.02 mV | -0.57 mV | -0.59 mV | 0.34 dB | 772 mV |
| ss_cold | -0.81 mV | -0.01 mV | +0.70 mV | -0.04 mV | -0.16 mV | -0.18 mV | 1.06 dB | 455 mV |
| ss_hot | -0.56 mV | -0.01 mV | +1.13 mV | -0.02 mV | +0.55 mV | +0.56 mV | 0.13 dB | 480 mV |
| ff_hot | -0.58 mV | -0.01 mV | -0.05 mV | -0.01 mV | -0.65 mV | -0.67 mV | 0.26 dB | 931 mV |

The pair and follower terms are each the sum of two devices of opposite
sign, so the terms cancel in part and each must be right to a few percent.
At ss_cold the total comes within 0.2 mV of zero, where the agreement rests
on the model's absolute error (0.02 mV) and the transient's settling. The last column is the generator
amplitude at 100 MHz where the devices' currents, averaged over one period of
their drive, leave the A^2 law by 10 % of the terms' summed magnitude. The
same run gives an offset sigma of 0.954 mV at tt from the kit's mismatch
figures (0.861 mV from the 30 samples of the offset bench) and an input noise
of 14.9 nV/rtHz at tt and 19.7 nV/rtHz at ss_hot (14.7 and 19.4 nV/rtHz from
the noise bench). All figures of this section are from the model bench of
the same run. The model's columns come from the model, whose parameters are
block simulations of the extracted core, and the transistors' column from
the extracted layout.

The model also solves INP, G1, G2 and TAIL as coupled nodes from each
device's small-signal values (gm, gmb, gds, its charge matrix, overlaps,
junctions and gate resistance) and the cells' capacitors, with INP driven
through 50 Ohm and INN, OUT, D1, D2, NS and PB held at their AC-run phasors
(`model/smallsignal.py`). The model bench prints H_F and hc at 100 and
800 MHz from the AC runs (`hf_ac_100mhz`, `hc_ac_100mhz`) and from these
equations (`hf_eq_100mhz`, `hc_eq_100mhz`). In `signoff sim` of the model
bench at the four corners on the extracted core they agree within 0.66 % for
H_F and 0.34 % for hc (the run that the last section names). `model/balance.py` sizes the capacitors of the tail's
and the follower's balances from them with scipy's root finding.

## Planted faults

| Fault | Planted in | Caught by |
|---|---|---|
| stuck_beta_multiplier: the start-up injector's drain on NS | `cells/bias_gen_sch.py` | startup |
| cw_unit_slip: CW typed as 159p for 159f | `spice/ibastil.spice` | emi_100mhz (103.7 mV at tt against 50 mV) |
| swapped_pair_drains: MP1 and MP2 drains swapped in the drawn core | `layout/emi_core.tcl` | LVS in `signoff/emi_core.toml` |

The CW slip holds TAIL at ground for the interferer. In the model bench at tt
its pair term grows from -2.48 to -25.0 mV at 200 mV (`signoff sim` of the
model bench at tt on a patched copy), and the bench's own transient no longer
settles within its windows, so it gives no agreement figure.

Ibastil has no clocked logic (EN acts through transistor inverters in
bias_gen), so no logic bench, flow or logic fault applies.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice
45, xschem, Magic, Python 3 with numpy, matplotlib, pytest and the klayout
module, and the
sign-off command `signoff`, which judges every row of the specification. Only
a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`. The model
needs numpy and scipy, and the datasheet's curves need matplotlib. All of them
come from PyPI, and `.ci/run` installs them.

```
make          # netlist the cells, draw the core and print the three EMI offsets at typical
make check    # run the tests, the rule measurements and signoff run on every configuration in signoff/
```

`make` writes the netlists to `build/netlist/` and the core's GDS to
`build/layout/`, and runs emi_3mhz, emi_100mhz and emi_800mhz side by side at
tt on the extracted core through `signoff sim` (`EMI_JOBS` caps how many run
at once). While you work on one bench, run
`signoff sim signoff/ibastil.toml BENCH --corner tt`, with `--schematic` to
simulate the core's schematic instead.

These targets are not part of CI. Their results are recorded in the
Crossings and Design notes documents under `doc/`.

| Target | Runs |
|---|---|
| `make crossings` | the shortest benches at six crossings of process, supply, temperature and passives |
| `make emi-mismatch` | emi_100mhz and emi_800mhz over 10 fixed-seed mismatch samples |
| `make cw-sensitivity` | emi_100mhz and emi_800mhz with CW halved and doubled |
| `make noise-budget` | the input noise by device at ss_hot |
| `make layout-png` | `doc/emi_core_layout.png`, the drawn core |
| `make datasheet` | the datasheet's curves (PNG files in `doc/`) and its table of characteristics |
| `python3 -m model.size_balance FOLDER` | CX and CG sized from the model bench's parameter sets of the four corners in FOLDER |

## Files

| Path | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics (bias_gen, emi_core, stage1_load, stage2, conv_pair); `bias_gen.sch` is typed out by `bias_gen_sch.py` |
| `spice/` | the IP (`ibastil.spice`) and the conventional reference (`conv_amp.spice`) |
| `layout/` | the Magic script that draws emi_core, the LU.b and wide-metal spacing measurement, and the PNG renderer |
| `benches/` | ngspice decks, their post scripts, the copies of the core's devices that the benches read, and the expected live bias currents per corner |
| `model/` | the error and noise model (EMI terms, mismatch, noise budget) |
| `measure/` | the offset extraction (raw reader, EMI offset, time-domain measurements) |
| `datasheet/` | the generators of the datasheet's curves and table, and their decks |
| `crossings/` | the configuration and driver of the runs outside CI |
| `tests/` | pytest cases; their inputs are written to `tests/cases/`; planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (`ibastil.toml`, `emi_core.toml`), the locked limits and the pending list |
| `doc/` | the datasheet with its curves, the design review table, the design notes, the crossings and the picture of the drawn core |

![emi_core layout](doc/emi_core_layout.png)

## Continuous integration

`.ci/run` installs the Debian and Python packages that the project uses,
checks that ngspice, xschem, Magic, signoff and the kit are there, prints the
pending list and runs `make check`, which netlists the cells, draws and
measures the core, runs the tests and runs `signoff run` on both
configurations. On a clean clone with an empty HOME it took 3 min 41 s on
8 cores on 2026-12-24, of which `make check` took 217 s, within the
20 minutes that a whole sign-off run may take. The results above are from
that run, and the model's figures from its model bench.

