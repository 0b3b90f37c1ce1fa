Design review
=============

The plan was reviewed before any design work, and the findings below were
worked into it. Each row gives the failing case in short, its severity (high
means a binding row or the product fails, medium means the margin is gone or
rework is likely), the fix that the design takes and the bench or run that
covers it. Where that bench or run does not exist yet, the row says so, and
the item stands in ``signoff/pending``. The figures in the failing cases are
the reviewers' hand estimates on the plan, not simulation results. The results
of the design are in the README.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - R1
     - A MIM from the follower source to ground leaves the follower flat at
       0.71 instead of 0.83 above 30 MHz, so it rectifies about 4 mV.
     - high
     - CB (10 pF) is placed across each follower, and CT (1.0 pF) from each
       pair gate to TAIL is sized at typical so that gm CT equals gmb CB, with
       CT and CB taken in all, wiring included, from a copy of the extracted
       core with its ports held at the operating point.
     - ct_balance at every corner (residual and measured flatness);
       model_agreement at every corner, whose model carries the follower
       term
   * - R2
     - D2 sits 0.4 V below D1, which needs 3.4 mV of systematic offset and
       pushes M4 towards triode at ff_hot.
     - high
     - M6 is sized near the mirror's Vgs at its own current, and the tail
       and M7 share the PB line from IBIAS.
     - follower (function_tt, function); loopgain at ss_hot and ff_hot
   * - R3
     - Pair wells are in no netlist, so Hc is about 0.15 and extracted
       benches would understate the pair term.
     - medium
     - CW (120 fF, an estimate for two wells) sits on TAIL in ``ibastil`` and
       ``conv_amp``, and CT ties the tail to the gates.
     - emi_100mhz, emi_800mhz; CW from the drawn wells, which ``make layout``
       prints; ``make cw-sensitivity``; the cw_unit_slip fault
   * - R4
     - With equal pair, tail and Hc, the ratio to the conventional pair
       stops at 0.69.
     - medium
     - CT makes the tail follow the mean of the two gates, which the
       conventional pair lacks.
     - emi_compare (emi_vs_conventional)
   * - R5
     - At 3 MHz the input common mode swings about 0.32 V, which drives the
       sinks and MP1 into triode at the trough.
     - medium
     - Followers in weak inversion, sinks with a Vdsat of 0.15 V, the mirror
       at a low Vov.
     - headroom and headroom_all; trough margins printed by emi_3mhz; the
       sf_cold crossing in ``make crossings``, recorded in Crossings
   * - R6
     - With a constant-gm tail the pair sits 0.31 V in triode at ss_hot.
     - high
     - The tail runs from IBIAS, and a project row holds headroom at every
       corner.
     - headroom_all; dc_gain at ss_hot
   * - R7
     - Mirror and M6 gate voltages differ, M4 is 0.2 V in triode at ff_hot.
     - high
     - As R2.
     - As R2
   * - R8
     - The pair's linear range drops below the 0.33 V at G2 at ss_cold.
     - medium
     - Constant-current tail. The headroom bench prints Vov_P and the linear
       range.
     - emi_100mhz and emi_800mhz at ss_cold; headroom (vov_p_mv)
   * - R9
     - An operating point with a dead reference gives an offset of about
       0 mV.
     - medium
     - Every EMI deck ramps the supply. The offset script gives no figure
       unless OUT followed INP, the supply and sink currents were live, the
       source amplitude is right and the last two windows agree.
     - pytest cases (dead amplifier, unsettled mean); the
       stuck_beta_multiplier fault
   * - R10
     - With INP at half the ramping supply, a 1 ms ramp needs about 97 us to
       settle.
     - medium
     - INP and the load return sit at the final VDD/2, and the figure runs
       from the end of the ramp.
     - startup at both ramps and every corner
   * - R11
     - DC gain falls to about 64 dB at both hot corners.
     - high
     - Constant-current tail, and a 5 um mirror for first-stage gain.
     - dc_gain at ss_hot and ff_hot
   * - R12
     - The follower's own source-bulk capacitance was missing from CT1.
     - medium
     - As R1.
     - As R1
   * - R13
     - Noise reaches about 19 nV/rtHz at tt and 23 at ss_hot.
     - medium
     - A 200 uA tail, large mirror and sinks, followers in weak inversion.
     - noise_100khz at every corner
   * - R14
     - As R8, from the budget side.
     - medium
     - As R8.
     - As R8
   * - R15
     - Twelve EMI transients a corner overrun the 20-minute sign-off.
     - medium
     - Each EMI run lasts the loop's settling plus two averaging windows,
       counted in periods.
     - the CI run time, recorded in the README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - S1
     - A beta-multiplier stuck at zero passes the start-up row, because the
       sinks are compared with their own final value only.
     - high
     - The final sink current must also lie within 20 % of the corner's
       expected live value (``benches/live.toml``). A run that ends with the
       sinks outside it has not started, and prints the run's length after
       the ramp (60 us), which fails the row.
     - startup; the stuck_beta_multiplier fault
   * - S2
     - A start-up that reacts only to the supply ramp leaves the sinks off
       after EN is cycled at a settled supply, and the follower still tracks.
     - high
     - The start-up is armed by ENB, so it fires on every enable. The
       follower bench cycles EN high, low and high at a settled supply and
       gives no figure unless both sinks carry the corner's current after
       each enable. Benches that start from an operating point give no figure
       unless both sinks carry 40 to 160 uA and the tail 120 to 300 uA, a
       window that holds every corner of a live amplifier and rejects
       leakage.
     - follower (function_tt, function)
   * - S3
     - The NMOS mirror load sits outside the drawn core, so its D1
       capacitance stays an estimate in extracted rows.
     - medium
     - M3 and M4 are part of ``emi_core``, and ``conv_pair`` carries an
       equal mirror. ``stage1_load`` holds the tail source alone.
     - LVS of the drawn core in ``signoff/emi_core.toml``

Review of the first cut
-----------------------

The landed first cut was read and partly rerun, and the plan for the drawn
core and the model was read by one reviewer who had no part in it. The figures
in the failing cases are the reviewer's, from the first cut's sign-off run or
by hand.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - T1
     - Noise is met by 1.8 % at ss_hot (24.56 nV/rtHz), with the mirror
       first in the budget, so extraction is likely to fail the row.
     - high
     - The mirror is narrowed and lengthened (100 um / 8 um, then
       140 um / 8 um for the sf cold trough) and the pair widened
       (150 um / 2 um). The worst corner is at most 20 nV/rtHz, with the
       budget before and after in the design notes.
     - noise_100khz at every corner; ``make noise-budget``
   * - T2
     - Every bench that probes a device inside the core by name stops on an
       unknown vector once the core is extracted, which voids the run.
     - high
     - Device values come from copies of the core's devices outside it,
       driven by ideal copies of the nets (``benches/core_probes.inc``), and
       the balance from a copy of the whole core with its ports held. The
       copies' sizes are compared with the schematic by a test.
     - every bench on the extracted core in CI; the stuck_beta_multiplier
       fault; ``tests/test_core_probes.py``
   * - T3
     - The swapped-drain fault patches the core's schematic, which no longer
       reaches the simulation once the core is drawn, so the faults check
       fails.
     - high
     - The swapped drains are now a patch to the layout script, caught by LVS.
     - the faults check of ``signoff/emi_core.toml``
   * - T4
     - The core's schematic holds ideal wire-load capacitors, which LVS
       refuses.
     - medium
     - The estimates moved to ``spice/ibastil.spice`` and were dropped when
       the core was drawn.
     - LVS in ``signoff/emi_core.toml``
   * - T5
     - G1 and G2 are inner nets, so under a layout fault every probe of them
       voids the run.
     - medium
     - G1 and G2 are ports of emi_core, labelled on metal in the top cell.
     - LVS; the layout fault in the faults check
   * - T6
     - The model must match a residual of cancelling terms (about 0.74 mV at
       200 mV and 100 MHz), and a ratio of magnitudes passes a model of the
       wrong sign. The offset script accepted 1 mV of drift between windows.
     - high
     - The settle floor is now 0.05 mV. The model's transfers come from AC
       runs of the extracted netlist at the corner and its second
       derivatives from each device alone at the operating point. The
       agreement compares signed shifts, a model of the other sign gives no
       figure, and the model bench's transient must settle to 0.02 mV.
     - the settle tests in ``tests/test_offset.py``; model_agreement at
       every corner; ``tests/test_model_emi.py``
   * - T7
     - The crossings left out the sf cold trough, slow cold transistors with
       low-ohmic resistors and a live gate that knows crossing corners.
     - medium
     - ``make crossings`` runs the six crossings, with headroom also at the
       common-mode trough and emi_3mhz with its trough margins. A crossing
       corner is judged against a sink window that covers every corner.
       The sf cold trough failed by 4 mV and was mended with the mirror.
     - ``make crossings``, recorded in Crossings
   * - T8
     - A bias slip as the model fault moves the model with the transistors,
       or trips the live gates and gives no figure.
     - medium
     - The model fault is a unit slip in CW at the SPICE level (159p typed
       for 159f in ``spice/ibastil.spice``).
     - the cw_unit_slip fault, caught by emi_100mhz; the model's pair term
       under that fault, recorded in the README
   * - T9
     - CW is an estimate that no kit document fixes, and the pair term
       follows it.
     - medium
     - CW is computed from the drawn wells' area and perimeter with stated
       figures and bounds, and emi_100mhz and emi_800mhz are run with CW
       halved and doubled.
     - ``make cw-sensitivity``, recorded in Crossings

Review of the drawn core and the model
--------------------------------------

The landed drawn core, model and datasheet were read and partly rerun, and
one further reviewer read the plan for the tail's balance. The figures in the
failing cases come from those runs. CX is drawn at 1.5 pF (six units) and
CG at 1.0 pF (four units, the size of CT), and every row below names the run
or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - V1
     - TAIL follows the gates' mean to only 0.91 at 100 and 800 MHz, so the
       pair converts the common mode (10.0 mV at 100 MHz, tt).
     - high
     - CX from each pin to TAIL, drawn at 1.5 pF with CG, takes hc to 1.01
       and the worst EMI offset to 1.57 mV (sign-off run of the README).
     - hc_ac and hc_eq printed by the model bench; emi rows at every corner;
       ``make cw-sensitivity``, recorded in Crossings
   * - V2
     - The conventional reference had the first cut's sizes.
     - high
     - conv_pair takes the core's pair, mirror and dummy sizes, with its
       dummy wells on VDD.
     - ``tests/test_conv_pair.py``; emi_compare
   * - V3
     - With TAIL balanced, the follower term sets the floor at the slow
       corners.
     - medium
     - CG flattens the follower in the follower drive (ct_balance flatness
       0.997 to 1.040), and the follower term is -0.61 to -0.11 mV at 200 mV
       (model bench). The worst EMI offset at ss_cold and ss_hot is 0.53 and
       1.57 mV at 400 mV.
     - the model's follower term; emi rows at ss_cold and ss_hot
   * - V4
     - The crossings, mismatch and CW runs predate the benches' start from
       the operating point.
     - medium
     - Run again on the drawn core with CX and CG, and recorded.
     - ``make crossings``, ``make emi-mismatch``, ``make cw-sensitivity``,
       recorded in Crossings
   * - V5
     - The model could not size what it explains.
     - medium
     - H_F and hc come from the devices' small-signal values as coupled
       nodes, within 0.7 % of the AC runs at every corner, and
       ``model.size_balance`` sizes CX and CG with scipy.
     - the model bench's hc_eq and hf_eq rows beside hc_ac and hf_ac;
       ``tests/test_model_smallsignal.py``
   * - V6
     - ``make`` ran three independent benches one after another.
     - low
     - They run side by side.
     - ``make``
   * - W1
     - Raising H_F at RF towards 1 works backwards; the balance was sized
       with TAIL held.
     - high
     - ct_balance reports the residual and the flatness in the follower
       drive. CG, sized with CX by the model's equations, takes them from
       -45.8 % and 1.093 to -4.9 % and 1.009 at tt. The model showed that a
       larger CT or a smaller CB makes the follower term negative.
     - ct_balance at every corner; core_flatness; Design notes
   * - W2
     - Near a null the agreement row rests on the model's absolute error.
     - high
     - Met on a trial: with CG at 1.12 pF the ff_hot total fell to
       0.0055 mV, which the transient resolves (0.0058 mV with three times
       the points and reltol 1e-6) and the model, off by 0.005 mV, does not
       (5.6 dB). CG is drawn at 1.0 pF instead, where the totals are 0.11 to
       0.31 mV and the model's error at most 0.011 mV.
     - model_agreement at every corner; Design notes
   * - W3
     - Equations with CT grounded would size CX a third too small.
     - medium
     - G1, G2, TAIL and INP are solved together with INN at OUT.
     - ``tests/test_model_smallsignal.py``; hf_eq and hc_eq
   * - W4
     - CX loads the pins, so part of the gain is the pin's attenuation.
     - medium
     - The EMI benches print the pin amplitude, emi_compare prints
       ratio_pin, EMIRR uses the pin amplitude, and the input capacitance and
       the phase margin in a gain of 2 with 100 kOhm feedback are reported
       rows. With CX and CG the pin receives 0.75 to 0.79 of the generator
       at 800 MHz, ratio_pin is 0.021 to 0.078, and the gain-of-2 phase
       margin is 20.0 to 25.7 deg (28.3 deg at tt before CX).
     - input_cap, gain2 and emi_compare benches
   * - W5
     - A follower moved out of weak inversion has no room in the budgets.
     - medium
     - Not taken. The followers keep their bias and size, and the spread of
       the follower balance over the corners is left as it is.
     - noise at ss_hot; ``make crossings``

One reviewer on the plan for CG
-------------------------------

One reviewer who had no part in the plan read the CX and CG change against
the specification and the trial's parameter sets, by hand and with small
calculations, without simulating. Its findings were taken up when CG was
drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - X1
     - With CG doing the balancing, the held-TAIL residual would read about
       +46 % at tt, so the specification's CT balance no longer reads as
       written.
     - high
     - CG is the part of CT in all that goes to VSS (the schematic's note,
       and ct_balance's device residual counts it). The held-TAIL residual
       reads +44.6 % at tt, as found, and the residual in the follower drive,
       where the balance is taken, reads -4.9 %.
     - ct_balance at every corner
   * - X2
     - A flat G2 does not remove the follower term: MF1 carries -3.79 mV at
       tt with CG, and the total relies on an over-neutralized tail that
       moves with CW (-3.60 mV at ss_cold with CW doubled).
     - medium
     - CX was sized on the worst total over the corners and the CW range
       with CG in place, and the model bench prints MF1 and MF2 apart
       (-0.93 and +0.39 mV at tt, 200 mV). With CW doubled the 100 MHz
       offset at tt is 2.81 mV, and the model's worst over the corners and
       the CW range is 2.65 mV.
     - the model bench; ``make cw-sensitivity``
   * - X3
     - In a gain of 2 with 100 kOhm feedback the phase margin is about
       20 deg.
     - medium
     - Reported (20.0 to 25.7 deg with CX at 1.5 pF and CG at 1.0 pF). The
       README advises a feedback capacitor or lower resistances. That remedy
       is not simulated.
     - gain2
   * - X4
     - CX at 6 units goes against the sizing's own worst-case criterion
       (3.60 mV against 2.58 mV at 7 units and 3.04 mV at 8) and has no
       transistor run.
     - low
     - With CG at four units the model gives 2.65 mV at six units, 2.64 mV
       at seven and 3.12 mV at eight over the corners and the CW range. Six
       units load the pin least at the same worst case, and the drawn core
       gives 1.57 mV worst on the transistors.
     - emi rows at every corner
   * - X5
     - The followers' gate resistance moves the 800 MHz balance (tt from
       -0.93 to +1.21 mV) while abs(H_F) moves 0.2 %.
     - low
     - Open. The model still takes its second derivatives at the drawn gate
       net, and the gate fingers are not strapped at both ends. The
       agreement row is at 100 MHz and holds within 0.50 dB.
     - the model bench at 800 MHz
   * - X6
     - The plan's INP capacitance budget (1.5 pF, 10 % loss at 800 MHz) is
       broken (3.27 pF and 23 % at tt with CX at 1.5 pF and CG at 1.0 pF).
     - low
     - The pin amplitude and the input capacitance are reported, and the
       ratio and EMIRR are taken from the pin amplitude. The budget is not
       met.
     - input_cap; emi_compare's ratio_pin

One reviewer on the supply-pin work
-----------------------------------

One reviewer who had no part in the supply-pin work read its benches,
the decap, the holds, the rows, the planted fault and the design notes, as
an integrator's designer would, after the first sign-off run of the design
(commit 94c830d). It ran ten simulations of its own, among them the
injection rig at 22.4 MHz at ss_hot and ff_hot and the decap's impedance
with and without the kit's channel resistance. It did not read the tests,
the layout or the kit's reliability rules.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Z1
     - The row's three frequencies miss the worst band. The model peaks near
       17 uV at 22.4 MHz at ss_hot, and the reviewer's transistor runs there
       gave 17.4 uV (ss_hot) and 18.7 uV (ff_hot), about five times the
       row's worst, while the datasheet said "every frequency".
     - medium
     - The bench also runs 20 MHz and reports it (row
       supply_pin_offset_20mhz), the datasheet names the band and its
       figure, and the row keeps its three frequencies.
     - supply_pin at every corner; the datasheet's supply-pin curve
   * - Z2
     - The holds moved binding figures without a note: 3 MHz EMI 0.62 to
       0.99 mV (ss_hot), 100 MHz 1.57 to 1.65 mV, start-up 1.21 to 1.51 us,
       model agreement 0.50 to 0.58 dB.
     - medium
     - Recorded in the design notes with the variant runs that trace the
       3 MHz move to MCPB. Every figure keeps its margin. The crossings were
       not run again.
     - the emi rows, startup and model at every corner
   * - Z3
     - The likely slips in the new parts (decap left off, on ENB, holds to
       the wrong rail or swapped) are caught by no row. Only the planted
       fault is, at three corners.
     - medium
     - The VDD pin's amplitude at 100 MHz now gates at 150 mV (109 to
       117 mV landed, 398 mV with the decap left off, 347 mV with it on
       PB). A gate on PSRR at 100 MHz for the holds was not added, since
       whether it catches their slips was not checked.
     - supply_pin_amplitude_100mhz at every corner
   * - Z4
     - The extraction's 50 uV settling floor cannot refuse microvolt
       figures, and the first 100 MHz figures were up to 26 % off (0.91
       against 1.14 uV at ss_hot).
     - medium
     - The 100 MHz run settles 60 periods and the bench refuses last
       windows more than 0.1 uV or 10 % apart. The generator's onset was
       not ramped.
     - supply_pin at every corner; ``tests/test_supply_pin_post.py``
   * - Z5
     - No package is modelled (1 to 3 nH with 108 pF resonates near 290 to
       480 MHz, estimate), the level of -4 dBm available power is low for
       direct power injection, and IBIAS and EN are held clean.
     - low
     - Stated in the datasheet. No package variant was run.
     - none, the datasheet's section Supply-pin immunity
   * - Z6
     - The decap's 7.4 nm oxide carries 3.6 V at ff_hot over about
       24,000 um2, and its rating for that area is unchecked.
     - low
     - Stated as unchecked in the datasheet. It must be checked against the
       kit's rules before the decap is drawn.
     - none yet
   * - Z7
     - The decap's 0.076 Ohm comes from 480 instances each with the kit's
       35 Ohm gate offset, so a drawing extracted as fewer devices would
       lose it (164 mV at 800 MHz with one device). The channel model gives
       0.30 Ohm. Its capacitance was quoted as 105, 107 and 110 pF.
     - low
     - The notes say that the drawing must extract 480 devices, and the
       capacitance is quoted as 108 pF (107 to 115 pF at the pin). The pin
       amplitude row guards it.
     - supply_pin_amplitude_100mhz once the decap is drawn
   * - Z8
     - MCNS is only moderately inverted (NS 0.70 V against a threshold near
       0.59 V at tt), so the notes' "inverted at every corner" and "4 pF"
       overstate it.
     - low
     - Wording fixed in the notes and in bias_gen's schematic. The full
       simulations include its real capacitance.
     - supply_pin and psrr at every corner
   * - Z9
     - The operating point failed at ss_cold in two variant runs, which left
       the sinks dead.
     - low
     - Those variants were copies of bias_gen that lacked the start-up
       devices, a slip of the exploration script. The landed design finds its
       operating point at every corner, and the benches refuse a dead one.
     - the sink checks of every EMI and supply-pin run
   * - Z10
     - The datasheet credited the decap for the PSRR at 100 MHz, although
       the PSRR bench's supply is ideal.
     - low
     - Fixed. The holds raise it, from 32.6 to 40.8 dB at tt.
     - psrr_sweep

One reviewer on the drawn leaves
--------------------------------

The plan for the whole amplifier was reviewed before the leaves were drawn
(findings Y1 to Y5 of the plan's review). Y1, Y2 and Y5 bear on the leaves
and are listed here with what now covers them. Y3 and Y4 belong to the
macro and are listed with it (section "One reviewer on the macro"). After
the four leaves were drawn, one reviewer who had no part in them read
``layout/bias_gen.tcl``, ``layout/stage2.tcl``, ``layout/stage1_load.tcl`` and ``layout/decap.tcl`` against their schematics,
configurations and benches, as a layout designer would. It extracted each
leaf in a scratch copy, ran the leaves' short benches and a few variants
(the decap with wire resistance, MT with its roles swapped, a copy of the
drawn MP7), and relied on signoff's reports for DRC. It did not run the
amplifier's sign-off, the crossings or the antenna rules, and read the
core's script and the model only in part.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Y1
     - A drawn stage1_load renumbers MT, and ``alive.inc`` and
       ``headroom.sp`` read MT by name, so every bench that includes the
       live gate would give no figure.
     - high
     - The tail current and MT's margin come from ``xprobe_mt``, a copy of
       MT in ``core_probes.inc`` driven from the VDD, PB and TAIL nets. No
       bench names a device inside a drawn leaf.
     - every row of ``ibastil.toml`` at every corner with every leaf drawn;
       ``tests/test_core_probes.py`` (MT against ``stage1_load.sch``)
   * - Y2
     - A schematic-only start-up fault stops reaching the simulation once
       bias_gen is drawn.
     - high
     - ``stuck_beta_multiplier.patch`` makes the same slip (MNS4's drain on
       NS) in ``bias_gen_sch.py`` and ``bias_gen.tcl``, and the fault's build
       draws bias_gen again. LVS still matches the patched pair.
     - the faults check of ``ibastil.toml`` (startup, 60 us against 20 us)
       and of ``bias_gen.toml`` (sink_reference at every corner)
   * - Y5
     - MIM is a chip's scarce layer, and the kit's generator stops at 30 um.
     - medium
     - The decap is MOS capacitance. CC is nine units of 24.335 um and C1
       four units of 29 um, each one device of the same area in its
       schematic. Every script prints its MIM area. The total is
       26,792 um2.
     - DRC and LVS of ``stage2.toml`` and ``bias_gen.toml``; ``make layout``
   * - AA1
     - The decap's pins sat at the ends of Metal4 bars 346 um long. With
       wire resistance extracted its ESR was 2.64 Ohm and its impedance at
       800 MHz 3.29 Ohm (tt, measured), over the row's 2.5 Ohm, while the
       row ran on a capacitance-only extraction.
     - medium
     - The supply bars and 32 trunks are strapped on Metal4 to TopMetal2,
       the ports sit at the middle of the supply edge, and ``decap.toml``
       extracts the leaf with wire resistance: ESR 0.55 Ohm, 1.96 Ohm at
       800 MHz (ss_hot). The amplifier's configuration keeps the decap's
       capacitance-only extraction.
     - decap_z_100mhz and decap_z_800mhz at every corner
   * - AA2
     - bias_gen drew MN1, the MN2 units and MP7 in narrower fingers than
       the devices they mirror into, and several devices in more fingers
       than their schematic. LVS merged them, but the extracted sink
       current moved by up to 1.8 % (ff_hot) and the tail ratio by about
       -1.2 % (measured).
     - low
     - MN1 and each MN2 unit are one 25 um finger (the sinks' finger), MP7
       one 10 um finger (MT's and M7's), and the schematic's ng equals the
       drawing elsewhere. Extracted and schematic sink currents now agree
       to five digits at every corner.
     - sink_reference, extracted and with ``--schematic``
   * - AA3
     - The stage1_load and stage2 rows gave the same figure on the
       schematic as on the drawing. MT with its roles swapped (TAIL on the
       outer stripes) still matched in LVS and kept its current, while
       TAIL's capacitance rose from 33.5 to 39.0 fF (tt, measured).
     - low
     - stage1_load also judges tail_cap, at most 38 fF, and the fault
       ``mt_drain_on_outer_stripes`` plants that slip. The printed drain
       area, which came from a formula, is gone.
     - tail_cap at every corner; the faults check of ``stage1_load.toml``
   * - AA4
     - bias_gen wrote EXTBlock through a hand-written GDS writer, with a
       comment that Magic has no layer for it, while stage2 used a mask
       hint. The MIM unit array was drawn three ways.
     - low
     - Both use the ``extblock`` proc (mask hints), and C1 and CC both use
       ``mim_array`` in ``common.tcl``. EXTBlock covers every rppd body in
       both GDS files (klayout check).
     - DRC and LVS of ``bias_gen.toml`` and ``stage2.toml``
   * - AA5
     - ``fet_row``'s role keys D and S name the even and odd diffusion
       columns, not the drain and source, so MT reads ``{D VDD S TAIL}``.
     - low
     - A comment above ``fet_row`` says so. The keys stay, because the
       planted patches rest on them.
     - LVS of every leaf
   * - AA6
     - The dummy fingers sit in rings of their own, so the end fingers face
       a ring, not a poly neighbour, as in the core.
     - low
     - None. Every matched group is ringed alike, so the ratios hold.
     - none

One reviewer on the macro
-------------------------

The plan's review of the whole macro (findings Y3 and Y4) and of its
assembly (findings Z1 to Z6 of that review, listed here as MZ1 to MZ6 because
Z1 to Z9 above name the supply-pin review's) was worked into the macro, and
the rows below say what covers each. After the macro was drawn, one reviewer
who had no part in it read ``layout/ibastil.tcl`` with the procs it uses, the
product netlist, the leaves' extractions, the LEF and the layout log, as a
designer would. It measured the GDS with the klayout module (connectivity,
INP against INN as mirror images, distances between nets, cuts in each via
stack, shapes outside the outline), ran the kit's antenna deck and 40 rules
of its DRC deck (latch-up, wells, thick oxide, metals, TopVia2, TopMetal2 and
MIM tables) on a copy of the macro, with no marker, and ran small AC decks at
tt on the product netlist. It did not run an EMI transient, LVS, the whole
DRC, a resistive extraction or a current-density check, and it read the
leaves' scripts only in part. Its findings are AB1 to AB9.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Y3
     - With the top drawn, CW has nowhere to go, and no binding row would
       run on the macro's own extraction.
     - high
     - The product netlist is Magic's extraction of the macro with CW
       (158.8 fF) added on TAIL by ``spice/product.py``, the extracted
       netlist of the cell ibastil in ``ibastil_macro.toml`` and
       ``ibastil.toml``. The wire-load estimates are gone, and the CW unit
       slip is planted in ``spice/product.py``.
     - the macro's LVS; every row of ``ibastil.toml`` on the product
       netlist; the fault cw_unit_slip (emi_100mhz, 85.0 mV at tt on a
       patched copy)
   * - Y4
     - TAIL's load outside the core is within reach of ordinary drawing
       changes (about 0.12 mV a 10 fF at ff_hot, 100 MHz).
     - medium
     - stage1_load abuts the core at TAIL, and ``make product`` prints
       TAIL's wire between the leaves (1.66 fF, against 5 fF) and refuses
       a netlist over it. CX was re-solved with the model's equations on
       the macro's parameter sets (+0.001 pF), so CX stays 1.5 pF.
     - the printed TAIL wire; the EMI rows at every corner
   * - MZ1
     - A flat product netlist breaks the model bench, the conventional
       reference and the fallback.
     - high
     - The model takes every passive of the product netlist by net name,
       and every net it reads is labelled in the top cell (a leaf's inner
       nets as xbias_pgate or xout_cz). CW lives in the generated
       ``build/product/c_well.spice``, which ``conv_amp.spice``'s bench
       and the balance sizing read.
     - model_agreement and emi_compare at every corner;
       ``tests/test_flat_netlist.py``
   * - MZ2
     - Probes by hierarchical name do not exist in a flat netlist.
     - high
     - TAIL, G1, G2, D1, D2, NS, PB, ENB, CZ and the bias nets are labelled
       in the top cell.
     - ``tests/test_product_probes.py`` (every ``xdut.*`` node that a
       bench or the model reads exists in the product netlist)
   * - MZ3
     - Faults judged on a stale extraction.
     - high
     - Every fault's build of ``ibastil.toml`` ends in ``make product``,
       and decap_on_pb patches both ``spice/ibastil.spice`` and
       ``layout/ibastil.tcl``, so LVS still matches.
     - the faults check of ``ibastil.toml``
   * - MZ4, MZ5
     - The filter option's noise and resolution.
     - medium
     - They belong to the filter option, which is not built yet and stands
       in ``signoff/pending``.
     - none yet
   * - MZ6
     - MT alone uses up the plan's 20 fF for TAIL outside the core.
     - low
     - The budget is 38 fF for MT (stage1_load's tail_cap row) and 5 fF of
       wire between the leaves, which ``make product`` prints.
     - tail_cap in ``stage1_load.toml``; the printed TAIL wire
   * - AB1
     - TAIL's wire between the leaves adds 1.66 fF, of which 0.28 fF to
       INP where TAIL's Metal4 crosses the INP riser. Without that wire hc
       moves from 1.0145 to 1.0147 at 100 MHz (reviewer's AC run).
     - low
     - None. It is a third of the budget and 1 % of TAIL's residual.
     - the printed TAIL wire; the EMI rows
   * - AB2
     - The core's VDD feed runs in Metal2 under the INN riser, which puts
       3.0 fF more on INN to VDD than on INP, and 2.8 fF against 0.7 fF
       on G1 and G2. The wiring accounts for 0.08 points of the 0.4 %
       pin mismatch.
     - low
     - None. The couplings change the supply ripple's difference at G1
       and G2 by 0.5 % at 100 MHz.
     - pin_match in ``ibastil_macro.toml``; supply_pin
   * - AB3
     - OUT left from the right edge, next to the input edge, so that a
       follower's wire from OUT to INN had to pass INP's. OUT has no
       capacitance to INP, INN, G1, G2 or TAIL in the extraction.
     - low
     - OUT now leaves from the top edge, away from the inputs, and the
       datasheet tells you how to cross INP's wire.
     - the macro's LVS and LEF; the datasheet's pin map
   * - AB4
     - The feeds of M6's VSS (0.9 um Metal4, one TopVia2) and of the
       core's VDD (1.5 um Metal3 riser) are thin, about 3.6 and 1.9 mV of
       drop at the rated currents (reviewer's hand estimate).
     - low
     - None. The drops move MT and M7 by under 1 % against their PB
       reference. Current density was not checked against the kit's
       limits.
     - none; a resistive extraction of VDD and VSS was not run
   * - AB5
     - The LEF left Metal3 routable in a 4.4 um band along the bottom
       edge under the CB plates on INP and INN, and its pins carried no
       direction or use.
     - medium
     - The top cell paints the kit's obstruction layers at two corners,
       so every routing layer is obstructed over the whole outline apart
       from the pins, and each port has its class and use.
     - signoff's LEF check of ``ibastil_macro.toml``; the LEF as written
       by ``make layout``
   * - AB6
     - The decap's ThickGateOx reached 20 nm below the LEF outline.
     - low
     - The outline starts 20 nm lower. The GDS extent and the LEF's
       outline are now the same (klayout).
     - the LEF as written by ``make layout``
   * - AB7
     - The datasheet placed the VSS pin on the VSS strap. It sits on the
       decap's VSS bar.
     - low
     - Corrected.
     - none
   * - AB8
     - Twelve nets of the extraction are named by coordinates and tied off
       by 1e15 Ohm (rppd bodies, res_top's and Rz's), with about 76 fF to
       VSS.
     - low
     - None. They are the resistors' bodies, detached by the extraction,
       4.7 fF for Rz against Cc.
     - none
   * - AB9
     - The extraction has no resistance. Each input riser is about
       12 Ohm, and a lumped 12 Ohm lowers the core's 800 MHz amplitude
       from 0.768 to 0.687 of the generator, so the product netlist
       overstates the 800 MHz offset by about 20 %. The substrate is one
       node.
     - low
     - None. The error is on the safe side, and the datasheet says that
       the product netlist carries capacitance only.
     - none; a resistive extraction was not run

Runs after the macro
--------------------

Operating-point and transient runs on the macro's product netlist and a
reading of its LEF, made after the review above, found the row below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - AC1
     - The documents said the input stage stays saturated down to
       VDD/2 - 0.45 V, which fails at sf, 3.0 V, 125 C, and gave VDD's pin
       as 4.0 x 20.0 um.
     - medium
     - Both corrected.
     - none
