# Ibastil

Ibastil is an EMI-hardened precision operational amplifier for the sensor
inputs of automotive smart-power chips, built in IHP SG13G2 on the 3.3 V
sg13_hv devices. Its input stage is a PMOS pair driven through NMOS source
followers. A MIM capacitor across each follower (CB) matches the follower's
capacitive divider to its transconductance divider, and a MIM from each pair
gate to the tail (CT) makes the tail follow the mean of the two gates. A MIM
from each input pin to the tail (CX) supplies the charge that the tail's own
load would take from the gates, and a MIM from each gate to VSS (CG) keeps
the follower flat while the tail moves with it. A 400 mV interferer on the
input pin then shifts the output of the unity-gain follower by 1.8 mV at
most at the specification's 3, 100 and 800 MHz, against a limit of 50 mV. The same interferer fed onto the VDD pin
through 6.8 nF, with 5 uH to the supply, shifts it by less than 0.005 mV,
because Ibastil decouples its own VDD pin and holds its bias gates to their
rails at RF. The second stage is a class-A
NMOS common-source stage with a PMOS current-source load and RC Miller
compensation. Ibastil is a macro that a chip can place: the top cell
`ibastil` places and wires five leaves drawn in Magic (emi_core,
stage1_load, stage2, bias_gen and decap), with its seven pins on the edges,
a LEF abstract and an xschem symbol, and every row is simulated on the
macro's own extraction.

## Block diagram

```
                       VDD
                        |
                 MT tail source (PB)            stage1_load
                        |
                      TAIL ---- CW (pair wells, from the drawn wells)
             CT2 ______/ \______ CT1       CX2 INP-TAIL, CX1 INN-TAIL
                |                 |
  INP -> MF2 -> G2 -> MP2   MP1 <- G1 <- MF1 <- INN       emi_core (drawn)
   CB2 across MF2   |         |         CB1 across MF1
   CG2 to VSS       |         |         CG1 to VSS
   MS2 sink (NS)    D2       D1        MS1 sink (NS)
                    |         |
                    M4 <----- M3 (diode)
                    |
                    D2 -> M6 -> OUT <- M7 (PB)             stage2
                     \__ Cc __ Rz __/

  IBIAS -> input diode, RC filter, PB mirror               bias_gen
  beta-multiplier with start-up -> NS; EN inverters -> ENB
  MCPB holds PB to VDD, MCNS holds NS to VSS at RF

  VDD -- 128 thick-oxide NMOS fingers, 108 pF -- VSS       decap
```

| Pin | Direction | Metal, edge | Use |
|---|---|---|---|
| VDD | supply | TopMetal2, left | 3.0 to 3.6 V, decoupled on chip with 108 pF |
| VSS | ground | TopMetal2, left | 0 V and p-substrate |
| INP, INN | input | Metal3, bottom, mirror images | common mode at VDD/2, at which the rows are judged; signal DC to 100 kHz |
| OUT | output | Metal4, top | drives 20 pF in parallel with 10 kOhm to VDD/2 |
| IBIAS | input | Metal4, right | 10 uA sunk to VSS, about one NMOS Vgs above it |
| EN | input | Metal4, right | high enables; low turns every branch off and leaves OUT high impedance |

The macro is 456.26 x 360.815 um (the LEF's SIZE) and holds 26,792 um2 of
MIM (the sum that its layout script prints). `make layout` writes its GDS (`build/layout/ibastil.gds`) and LEF
(`build/layout/ibastil/ibastil.lef`), and `make product` its SPICE view, the
product netlist `build/product/ibastil.spice`: Magic's flat extraction of the
macro with CW (the pair wells' junction capacitance, 158.8 fF from the drawn
wells) added on TAIL by `spice/product.py`. `spice/ibastil.spice`, the five
leaf instances, is the schematic that LVS matches it to, and
`cells/ibastil.sym` is the symbol.

## Results

All figures come from `signoff run` on the configurations in `signoff/`,
inside `make check` of the `.ci/run` that the last section names. Every row
is simulated on the macro's product netlist, with the wiring capacitance
and the coupling between nets that Magic extracts. The conventional
reference of the stretch row is not part of the macro, so it is simulated
from the leaves' schematics. Two items stand in `signoff/pending`: the RF
filter option's leaf (rf_filter) and its variant macro (ibastil_rf), which
are not built yet. The typical corner is tt, 3.3 V, 27 C. The
worst corner is the worst of tt, ss_cold (3.0 V, -40 C), ss_hot (3.0 V,
125 C) and ff_hot (3.6 V, 125 C). Every binding row holds at its worst corner
with at least 20 % margin (2 dB for gain, 5 degrees for phase margin).

| Row | Limit | Typical | Worst | Worst at | Bench |
|---|---|---|---|---|---|
| EMI offset, 400 mV, 3 MHz | at most 50 mV | 0.20 mV | 1.14 mV | ss_hot | emi_3mhz |
| EMI offset, 400 mV, 100 MHz | at most 50 mV | 0.36 mV | 1.82 mV | ss_hot | emi_100mhz |
| EMI offset, 400 mV, 800 MHz | at most 50 mV | 0.39 mV | 0.77 mV | ss_hot | emi_800mhz |
| EMI offset, 800 mV, worst frequency (stretch) | at most 150 mV | 19.9 mV | 24.2 mV | ff_hot | emi_800mv |
| Worst EMI offset over the conventional pair's (stretch) | at most 0.333 | 0.016 | 0.093 | ss_hot | emi_compare |
| Input noise at 100 kHz | at most 25 nV/rtHz | 14.7 nV/rtHz | 19.4 nV/rtHz | ss_hot | noise |
| Offset sigma, 30 mismatch samples | at most 2.5 mV | 0.74 mV | | tt only | offset |
| Open-loop DC gain, rated load | at least 65 dB | 74.4 dB | 69.9 dB | ss_hot | loopgain |
| Gain-bandwidth | at least 4 MHz | 9.52 MHz | 6.48 MHz | ss_hot | loopgain |
| Follower phase margin | at least 55 deg | 82.7 deg | 70.9 deg | ff_hot | loopgain |
| Supply current | at most 1.0 mA | 0.798 mA | | tt only | supply |
| Least saturation margin, input stage | at least 0 mV | 604 mV | 405 mV | ss_hot | headroom |
| Follower tracking error, 10 kHz | at most 5 mV | 0.28 mV | 0.43 mV | ss_hot | follower |
| Start-up after a 1 us or 1 ms ramp | at most 20 us | 0.85 us | 1.54 us | ss_cold, 1 us | startup |
| CT residual in the follower drive (reported) | none | -5.2 % | -18.9 % | ss_hot | ct_balance |
| Input capacitance at 800 MHz (reported) | none | 3.28 pF | 3.49 pF | ss_hot | input_cap |
| Pin amplitude at 800 MHz over the generator's (reported) | none | 0.768 | 0.748 | ss_hot | input_cap |
| INN's capacitance over INP's at 800 MHz, less 1 (macro row) | within 1 % | 0.40 % | 0.41 % | ff_hot | pin_match |
| Phase margin, gain of 2 with 100 kOhm feedback (reported) | none | 23.2 deg | 20.4 deg | ff_hot | gain2 |
| The same with 3.3 pF across the feedback resistor (reported) | none | 87.1 deg | 78.1 deg | ff_hot | gain2 |
| Supply current with EN low (reported) | none | 1.6 nA | 15.2 nA | ff_hot | en_low |
| OUT's leakage into the load with EN low (reported) | none | 0.55 nA | 3.47 nA | ff_hot | en_low |
| Time from EN's rise until OUT is within 5 mV (reported) | none | 1.62 us | 1.93 us | ss_cold | en_low |
| Core follower flatness, 800 MHz over 1 MHz (emi_core alone) | 0.95 to 1.1 | 1.019 | 1.007, 1.050 | ff_hot, ss_hot | core_flatness |
| Model against transistors, 200 mV at 100 MHz | at most 3 dB | 0.16 dB | 1.64 dB | ff_hot | model |
| Supply-pin EMI offset, 400 mV, worst of 3, 100, 800 MHz (project row) | at most 50 mV | 0.0014 mV | 0.0038 mV | ff_hot, 3 MHz | supply_pin |
| The same, the project's goal (project row) | at most 10 mV | 0.0014 mV | 0.0038 mV | ff_hot, 3 MHz | supply_pin |
| Supply-pin EMI offset, 400 mV, 20 MHz (reported) | none | 0.0059 mV | 0.023 mV | ss_cold | supply_pin |
| VDD pin amplitude at 100 MHz, 400 mV at the generator (project row) | at most 150 mV | 109 mV | 113 mV | ss_hot | supply_pin |
| Model against transistors, supply pin, 400 mV at 100 MHz (reported) | none | 0.02 dB | 0.37 dB | ss_hot | model |
| PSRR, VDD to OUT, 1 kHz (reported) | none | 109.9 dB | 106.5 dB | ss_cold | psrr |
| PSRR, VDD to OUT, 100 kHz (reported) | none | 100.9 dB | 90.3 dB | ss_hot | psrr |

Between the specification's frequencies the offset is larger. Near the
loop's crossover OUT follows only half of the interferer and the pair
rectifies under the swing, and `make emi-sweep` of 2026-12-25, which runs
the macro's product netlist (the extracted layout) at 5 to 50 MHz, 300 MHz
and 1 GHz, finds its worst at 10 MHz:
5.43 mV at tt and 7.72 mV at ss_hot, the worst over the swept points from
3 MHz to 1 GHz (1 MHz was not run). That is within the 50 mV of the rows,
but it is four times the rows' worst (Crossings, "EMI offset between the
rows", and Design notes, "The EMI offset peaks near the crossover").

The macro and each drawn leaf pass the kit's DRC with no error, match their
schematics in LVS and hold their own rows at every corner, each in a
configuration of its own that ends in SIGNOFF PASS. The macro's
configuration (`signoff/ibastil_macro.toml`) also judges its LEF. The
project's own measurement of LU.b and of the wide-metal spacing rules finds
no violation on any of them (`layout/rule_check.py` in `make check`).

| Leaf | Size | Area (signoff) | MIM | Own row | Worst figure |
|---|---|---|---|---|---|
| emi_core | 159.0 x 341.7 um | 54,327 um2 | 18,098 um2 | core_flatness, 0.95 to 1.1 | 1.050 (ss_hot) |
| stage1_load | 21.2 x 12.7 um | 269 um2 | none | tail_current, 160 to 240 uA | 200.5 uA (ss_hot) |
| | | | | tail_cap, at most 38 fF on TAIL | 37.0 fF (ss_hot) |
| stage2 | 131.3 x 88.6 um | 11,637 um2 | 5,330 um2 (CC, 9 units) | stage2_gain, at least 21 dB | 23.0 dB (ss_hot) |
| bias_gen | 116.0 x 229.7 um | 26,650 um2 | 3,364 um2 (C1, 4 units) | sink_reference, 40 to 160 uA | 59.8 uA (ss_cold), 114.2 uA (ff_hot) |
| decap | 346.3 x 110.3 um | 38,170 um2 | none | decap_z_100mhz, at most 20 Ohm | 15.0 Ohm (ss_hot) |
| | | | | decap_z_800mhz, at most 2.5 Ohm, with wire resistance | 1.96 Ohm (ss_hot) |
| ibastil, the macro | 456.26 x 360.815 um | 164,625 um2 | 26,792 um2 (all the above) | pin_match, within 1 % | 0.41 % (ff_hot) |

The macro holds 26,792 um2 of MIM in all, 15 % of the kit's recommended
total for a whole chip (MIM.gR, 174,800 um2). The decap is thick-oxide MOS
capacitance for that reason. CC and C1 are arrays of equal units, because
the kit's generator draws at most 30 um a side, and each is one device of
the same area in its schematic. No bench names a device inside a drawn leaf.
The tail current and MT's margin are read from a copy of MT in
`benches/core_probes.inc`, which `tests/test_core_probes.py` holds equal to
the schematic. The decap is simulated in the amplifier with its capacitance
only, its 128 identical fingers written as one device with m in the product
netlist, which is exact. Its own rows judge it with wire resistance (ESR
0.55 Ohm). Every net that a bench or the model reads is labelled in the top
cell, because a leaf's own labels do not survive the flat extraction, and
`tests/test_product_probes.py` checks that each one exists in the product
netlist. `make product` prints TAIL's wire between the leaves, 1.66 fF
against a budget of 5 fF beside MT's own 38 fF (stage1_load's tail_cap), and
refuses a netlist over it.

CX (1.5 pF each, six units, bottom plates on the pins) supplies the charge
that TAIL's own load would otherwise take from the gates, so TAIL follows the
gates' mean to 1.015 at 100 MHz (hc in the model bench at tt, 0.91 without
CX). The pair wells on TAIL are drawn without guard rings (CW 158.8 fF). CG (1.0 pF
each, the size of CT, bottom plates on VSS) is the part of CT in all that
goes to VSS. It counts fully on the driven gate and holds the quiet one, so
the follower is flat in the follower drive (1.010 at tt, 0.998 to 1.041
over the corners, from ct_balance), which CT alone could not give. Both were
sized with the model's equations and tried on the transistors before they
were drawn (Design notes, "A follower balanced with TAIL held was not flat
where it works"). On the macro the model's equations were solved again from
the model bench's parameter sets of the four corners
(`python3 -m model.size_balance` on the model bench of a `signoff sim` at
the four corners): they ask for 0.001 pF more CX and 0.065 pF more CG, which
would lower the worst offset with CW from 0.5 to 2 times from 2.48 to
2.23 mV, so both stay as drawn. The conventional pair is a schematic with the core's pair,
mirror and dummy sizes, the same dummy wells on VDD and the same CW, and
`tests/test_conv_pair.py` holds the two netlists equal. Normalized to each
amplifier's pin amplitude squared (ratio_pin) the ratio is 0.013 to 0.091.
CX and CG load the pin, which receives 0.75 to 0.79 of the generator's
amplitude at 800 MHz, against 0.98 for the conventional pair. From the pin
amplitude, EMIRR referred to 100 mV is at least 58.7 dB at 100 MHz and
61.3 dB at 800 MHz (ss_hot). CW is an estimate from the drawn wells, because
neither the kit's models nor Magic's extraction carry it. With CW halved and
doubled the worst EMI offset at tt is 0.70 and 2.42 mV, and the worst of 10
mismatch samples is 0.53 mV (`make cw-sensitivity` and `make emi-mismatch`
of 2026-12-25 on the macro's product netlist, recorded in the Crossings
document).

The project also keeps goals of its own beside the specification's limits.
All of them hold in the same sign-off run and in the records named.

| Goal | Figure | From |
|---|---|---|
| EMI offset at 400 mV, 100 and 800 MHz, at most 3 mV at every corner, on the macro | 1.82 mV (100 MHz, ss_hot) | sign-off run |
| EMIRR from the pin amplitude, at least 54.5 dB | 58.7 dB (100 MHz, ss_hot) | sign-off run |
| At most 5 mV with CW halved or doubled | 2.42 mV (tt, CW doubled) | `make cw-sensitivity` |
| At most 5 mV in the worst of 10 mismatch samples | 0.53 mV (tt) | `make emi-mismatch` |
| At most 30 mV at 800 mV | 24.2 mV (ff_hot) | sign-off run |
| Ratio to the conventional pair at most 0.2, also normalized to the pin amplitudes | 0.093, 0.091 | sign-off run |
| Supply-pin EMI offset at most 10 mV at every corner (a gating row) | 0.0038 mV (ff_hot, 3 MHz) | sign-off run |
| Every binding row at least 20 % inside its limit on the extracted macro | held | sign-off run |
| Supply current at most 0.8 mA | 0.798 mA | sign-off run |

In a gain of 2 with 100 kOhm feedback the input capacitance (2.5 to 3.6 pF)
and the 50 kOhm of the divider leave a phase margin of only 20.4 to 26.1 deg.
With 3.3 pF across the feedback resistor it is 78.1 to 94.8 deg at every
corner (gain2 bench), so put that capacitor in when you use
Ibastil with gain.

With EN low Ibastil draws at most 15 nA and OUT gives at most 3.5 nA to the
load (ff_hot). Both still fall slowly after 500 us, so they are upper bounds.
After EN rises, OUT is within 5 mV of INP in 1.3 to 1.9 us.

The process specification of the kit rates the HV devices' gate at 3.3 V
(VGS maximum at 27 C, L of at least 0.6 um), while the specification's supply
reaches 3.6 V. Every gate that sees the whole supply, and above all the
decap's 24,000 um2, is therefore above that rating at the 3.6 V corners. No
area or lifetime rating for the gate oxide was found in the kit's documents,
so this is stated and not resolved.

### Supply-pin immunity

The supply_pin bench injects in the manner of direct power injection
(IEC 62132-4): the DC supply reaches the VDD pin through 5 uH and 1 Ohm, and
a 50 Ohm generator feeds a 400 mV sine through 6.8 nF onto the pin at 3, 100
and 800 MHz, with INP, the load return, IBIAS and EN held by the bench's
clean supply. The leaf decap (128 thick-oxide NMOS fingers, 108 pF)
leaves 106 to 113 mV on the pin at 100 MHz and 14 to 15 mV at 800 MHz, and
resonates with the 5 uH at 6.5 to 6.8 MHz, damped by the generator's
50 Ohm. MCPB holds PB to VDD and MCNS holds NS to VSS at RF, which raises
the PSRR at 10 MHz from 40 to 47 dB at tt (`signoff sim` runs of the psrr
bench with and without them, Design notes, "Supply-pin levers"). The worst
supply-pin offset at the row's three frequencies is 0.0038 mV. The band
between the resonance and the decap's corner carries more, and the bench's
extra point at 20 MHz gives up to 0.023 mV. The model, run with the VDD pin
as its generator, agrees with the transistors within 0.37 dB at 100 MHz. The
figures in this section are from the sign-off run
named in the last section. The design notes give each lever's effect. Note
that injection on VSS was not run. The PB hold raised the worst input-pin
offset at 3 MHz from 0.62 to 0.98 mV at ss_hot (`signoff sim` of emi_3mhz
with and without it), a cost that the 50 mV limit easily absorbs.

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
| tt | +0.45 mV | -0.01 mV | -0.54 mV | -0.02 mV | -0.11 mV | -0.12 mV | 0.16 dB | 858 mV |
| ss_cold | +0.57 mV | -0.01 mV | -0.61 mV | -0.03 mV | -0.08 mV | -0.08 mV | 0.35 dB | 532 mV |
| ss_hot | +0.50 mV | -0.00 mV | -0.11 mV | -0.01 mV | +0.37 mV | +0.38 mV | 0.22 dB | 578 mV |
| ff_hot | +0.33 mV | -0.01 mV | -0.35 mV | -0.01 mV | -0.03 mV | -0.03 mV | 1.64 dB | 1171 mV |

The pair and follower terms are each the sum of two devices of opposite
sign (MP1 +5.56 and MP2 -5.11 mV at tt), so the terms cancel in part and
each must be right to a fraction of a percent. Every total lies within
0.38 mV of zero, where the agreement rests on the model's absolute error
(0.010 mV at most) and the transient's settling (0.00004 mV at most). At
ff_hot the total is only 0.03 mV, so 0.006 mV of error is 1.64 dB. A
corner whose total comes within a few hundredths of a millivolt of zero
cannot be shown against the model, which is why CG is drawn at CT's size
rather than at the slightly larger value that is flat at tt (Design notes).
The last column is the generator
amplitude at 100 MHz where the devices' currents, averaged over one period of
their drive, leave the A^2 law by 10 % of the terms' summed magnitude. The
same run gives an offset sigma of 0.954 mV at tt from the kit's mismatch
figures (0.743 mV from the 30 samples of the offset bench) and an input noise
of 14.9 nV/rtHz at tt and 19.7 nV/rtHz at ss_hot (14.7 and 19.4 nV/rtHz from
the noise bench). All figures of this section are from the model bench of
the same run. The model's columns come from the model, whose parameters are
block simulations of the product netlist, and the transistors' column from
the same netlist. The model takes every capacitor of the product netlist by
its net names, and each device's sizes from the schematic that LVS matched.

The model also solves INP, G1, G2 and TAIL as coupled nodes from each
device's small-signal values (gm, gmb, gds, its charge matrix, overlaps,
junctions and gate resistance) and the cells' capacitors, with INP driven
through 50 Ohm and INN, OUT, D1, D2, NS and PB held at their AC-run phasors
(`model/smallsignal.py`). The model bench prints H_F and hc at 100 and
800 MHz from the AC runs (`hf_ac_100mhz`, `hc_ac_100mhz`) and from these
equations (`hf_eq_100mhz`, `hc_eq_100mhz`). In the model bench of the
run that the last section names, on the product netlist, they agree within
0.64 % for H_F and 0.10 % for hc at the four corners and both frequencies.

The same terms serve any generator. The model bench also runs them with the
VDD pin as the generator, from AC runs and an operating point of the
injection rig, with the supply pin among each device's nets and the bias
generator's devices added (their terms stay under 0.5 % of the total). It
compares them with its own 400 mV, 100 MHz injection transient, which
settles 60 periods and converges at reltol 1e-5 because the shift is only a
few microvolts.

| Corner | Model | Transistors | Agreement |
|---|---|---|---|
| tt | -1.35 uV | -1.36 uV | 0.02 dB |
| ss_cold | -1.70 uV | -1.70 uV | 0.03 dB |
| ss_hot | -1.07 uV | -1.12 uV | 0.37 dB |
| ff_hot | -1.02 uV | -1.02 uV | 0.03 dB |

The pair carries most of it (-1.21 uV at tt), the followers the rest. `model/balance.py` sizes the capacitors of the tail's
and the follower's balances from them with scipy's root finding.

## Planted faults

| Fault | Planted in | Caught by |
|---|---|---|
| stuck_beta_multiplier: the start-up injector's drain on NS | `cells/bias_gen_sch.py` and `layout/bias_gen.tcl` | startup (60 us against 20 us at tt) in `ibastil.toml`, sink_reference at every corner in `bias_gen.toml` |
| cw_unit_slip: CW written as 158.8p for 158.8f | `spice/product.py` | emi_100mhz (69.3 to 98.7 mV over the corners, against 50 mV) |
| swapped_pair_drains: MP1 and MP2 drains swapped in the drawn core | `layout/emi_core.tcl` | LVS in `signoff/emi_core.toml` |
| decap_on_pb: the decap hung on PB in place of VDD | `spice/ibastil.spice` and `layout/ibastil.tcl` | supply_pin_goal (26.3 mV at ss_cold, 4.9 to 26.3 mV over the corners, against 10 mV) |
| swapped_input_pins: the INP and INN labels exchanged at the macro's edge | `layout/ibastil.tcl` | LVS in `signoff/ibastil_macro.toml` |
| mt_drain_off_tail: MT's drain stripes strapped to VDD | `layout/stage1_load.tcl` | LVS in `signoff/stage1_load.toml` |
| mt_drain_on_outer_stripes: MT's roles swapped, TAIL on the outer stripes | `layout/stage1_load.tcl` | tail_cap (42.9 fF at ss_hot, 3 of 4 corners over 38 fF) |

The 50 mV supply-pin row does not catch decap_on_pb, and no slip in the
decap or the holds that was tried comes near 50 mV (Design notes, "The
supply row catches no slip in the new parts"), so the fault is caught by
the project's 10 mV goal, which gates as a row of its own. Every fault of
`ibastil.toml` ends its build in `make product`, so its row is judged on
the product netlist of the patched design, and a fault on a net between
leaves patches the schematic and the top cell alike, so LVS still matches.

The CW slip holds TAIL at ground for the interferer. In the model bench at tt
its pair term goes from +0.35 to -21.1 mV at 200 mV and its total from -0.21
to -20.1 mV (`signoff sim` of the model bench at tt on a patched copy of the
drawn core with CG), and the bench's own transient no longer settles within
its windows, so it gives no agreement figure.

Ibastil has no clocked logic (EN acts through transistor inverters in
bias_gen), so no logic bench, flow or logic fault applies.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice
45, xschem, Magic, Python 3 with numpy, scipy, matplotlib, pillow, pytest and
the klayout module, and the sign-off command `signoff`, which judges every row of the specification. Only
a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`. The model
needs numpy and scipy, and the datasheet's curves need matplotlib and pillow. All of them
come from PyPI, and `.ci/run` installs them.

```
make -j3      # netlist the cells, draw the macro, write its product netlist and print the three EMI offsets at typical
make check    # run the tests, the rule measurements and signoff run on every configuration in signoff/
```

`make` writes the netlists to `build/netlist/`, the GDS of the leaves and of
the macro to `build/layout/` and the product netlist to `build/product/`,
and runs emi_3mhz, emi_100mhz and emi_800mhz at tt on the product netlist
through `signoff sim`, one log each in `build/emi/`. Give it `-j3` to run the
three side by side. `.ci/run` runs this command before `make check`. While
you work on one bench, run `signoff sim signoff/ibastil.toml BENCH --corner
tt`, with `--schematic` to simulate the schematics instead.

These targets are not part of CI. Their results are recorded in the
Crossings and Design notes documents under `doc/`.

| Target | Runs |
|---|---|
| `make crossings` | the shortest benches at six crossings of process, supply, temperature and passives |
| `make emi-mismatch` | emi_100mhz and emi_800mhz over 10 fixed-seed mismatch samples |
| `make cw-sensitivity` | emi_100mhz and emi_800mhz with CW halved and doubled, each on a product netlist of its own |
| `make emi-sweep` | the macro's EMI offset at 400 mV at 5 to 50 MHz, 300 MHz and 1 GHz at tt and ss_hot, and at the worst of those frequencies at all four corners |
| `make noise-budget` | the input noise by device at ss_hot |
| `make layout-png` | `doc/ibastil_layout.png`, the macro, `doc/emi_core_layout.png`, the drawn core, and `doc/leaves_layout.png`, the other leaves |
| `make datasheet` | the datasheet's curves (PNG files in `doc/`) and its table of characteristics |
| `python3 -m model.size_balance FOLDER` | CX and CG sized from the model bench's parameter sets of the four corners in FOLDER |

## Files

| Path | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics (bias_gen, decap, emi_core, stage1_load, stage2, conv_pair) and the macro's symbol (`ibastil.sym`); `bias_gen.sch` is typed out by `bias_gen_sch.py` |
| `spice/` | the macro's schematic (`ibastil.spice`), the script that writes its product netlist (`product.py`) and the conventional reference (`conv_amp.spice`) |
| `layout/` | the Magic script of the macro (`ibastil.tcl`) and of each drawn leaf, the procs they share (`common.tcl`), the LU.b and wide-metal spacing measurement, and the PNG renderer |
| `benches/` | ngspice decks, their post scripts, the copies of the core's devices that the benches read, and the expected live bias currents per corner |
| `model/` | the error and noise model (EMI terms, mismatch, noise budget) |
| `measure/` | the offset extraction (raw reader, EMI offset, time-domain measurements) |
| `datasheet/` | the generators of the datasheet's curves and table, and their decks |
| `crossings/` | the configuration and driver of the runs outside CI |
| `tests/` | pytest cases; their inputs are written to `tests/cases/`; planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (`ibastil.toml` for the rows, `ibastil_macro.toml` for the macro and one for each drawn leaf), the locked limits and the pending list |
| `doc/` | the datasheet with its curves, the design review table, the design notes, the crossings and the pictures of the macro and the drawn leaves |

![ibastil macro layout](doc/ibastil_layout.png)

![emi_core layout](doc/emi_core_layout.png)

![bias_gen, decap, stage1_load and stage2 layouts](doc/leaves_layout.png)

## Continuous integration

`.ci/run` installs the Debian and Python packages that the project uses,
checks that ngspice, xschem, Magic, signoff and the kit are there, prints the
pending list, runs the first command of the section above (`make -j3`) and
then `make check`, which netlists the cells, draws and measures the macro
and every drawn leaf, writes the product netlist, runs the tests and runs
`signoff run` on every configuration in `signoff/` (ibastil, ibastil_macro
and the five leaves). On a clean clone of commit dad9dae with `../shared`
beside it and an empty HOME it took 17 min 29 s on 8 cores on 2026-12-25,
of which `make -j3` took 112 s and `make check` 916 s, within the 20 minutes
that a whole sign-off run may take. Every configuration ended in SIGNOFF
PASS. Against the 1396 s that `make check` took on this machine before the
macro, the time fell mostly because the decap's fingers are one device in
the product netlist (Design notes, "The decap's 128 fingers doubled the
time of every amplifier run"). Its design is that of commit b8e0c92, and
the datasheet's table was made from its values file. The model's figures
are from its model bench.
