Ibastil datasheet
=================

Ibastil is a precision operational amplifier for the sensor inputs of
automotive smart-power chips, built in IHP SG13G2 on the 3.3 V sg13_hv
devices and meant to be used as a unity-gain follower. Its input stage is a
PMOS pair driven through NMOS source followers, with MIM capacitors that
balance the followers and the tail. The balance keeps small the offset that
an interferer on the input pin induces.
The second stage is a class-A NMOS common-source stage with a PMOS
current-source load and RC Miller compensation. Ibastil is delivered as the
macro ``ibastil``, a drawn top cell that places and wires five drawn leaves:
the input core (emi_core), the tail source (stage1_load), the output stage
(stage2), the bias generator (bias_gen) and the supply decoupling (decap).
Every figure of this datasheet comes from the macro's own extraction (section
Layout).

The curves and the characteristics table show the drawn core with its
capacitors from the input pins to the tail (CX, 1.5 pF each) and from the
pair gates to VSS (CG, 1.0 pF each).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 12 78

   * - Pin
     - Direction
     - What you connect
   * - VDD
     - supply
     - 3.0 to 3.6 V. Ibastil decouples its own VDD pin to VSS with 108 pF
       (section Supply-pin immunity).
   * - VSS
     - ground
     - 0 V. VSS is also the p-substrate of the core.
   * - INP
     - input
     - Non-inverting input. Hold its common mode at VDD/2. The signal band
       is DC to 100 kHz. Interference on this pin is what the EMI rows
       judge.
   * - INN
     - input
     - Inverting input. Tie it to OUT for the unity-gain follower.
   * - OUT
     - output
     - Drives 20 pF in parallel with 10 kOhm to VDD/2. OUT is high
       impedance while EN is low.
   * - IBIAS
     - input
     - Sinks a 10 uA reference current into a diode-connected NMOS
       (20 um / 2 um in bias_gen), and the pin sits about one NMOS Vgs
       above VSS. Feed it from a current source on VDD. The benches use
       10 uA with 10 MOhm and 1 pF in parallel. IBIAS sets the tail and
       output-stage currents through the PB mirror, behind a 100 kOhm and
       5 pF filter in bias_gen. An internal beta-multiplier with its own
       start-up sets the follower sinks.
   * - EN
     - input
     - High enables. Low turns every branch off. EN drives CMOS inverters
       in bias_gen and has no internal pull. Drive it to VDD or VSS. The
       benches drive it through 1 kOhm with 1 pF on the pin.

Operating conditions
--------------------

Every row of the electrical characteristics holds under the conditions
below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Value
   * - Supply VDD
     - 3.0 to 3.6 V (3.3 V typical)
   * - Temperature
     - -40 to 125 C (27 C typical)
   * - Load on OUT
     - 20 pF in parallel with 10 kOhm to VDD/2
   * - Input common mode
     - VDD/2
   * - Source resistance at INP
     - 50 Ohm
   * - Bias current into IBIAS
     - 10 uA

The rows are judged at the four corners below. The typical column of the
characteristics is tt.

==========  =======  ======  ======  ==============================
Corner      Process  Supply  Temp    Resistors, MIM, bipolars
==========  =======  ======  ======  ==============================
tt          tt       3.3 V   27 C    typical
ss_cold     ss       3.0 V   -40 C   wcs
ss_hot      ss       3.0 V   125 C   wcs
ff_hot      ff       3.6 V   125 C   bcs
==========  =======  ======  ======  ==============================

Every row is judged with INP at VDD/2. With INP at VDD/2 - 0.45 V the input
pair leaves saturation at slow NMOS, fast PMOS, 3.0 V, 125 C, and at ss_hot
the open-loop gain falls below 65 dB, so hold INP near VDD/2.

Enable and start-up
-------------------

With EN tied high, Ibastil starts by itself once VDD has ramped up. The
start-up row of the characteristics gives the time from the end of a 1 us or
1 ms supply ramp until OUT has settled. When you pull EN low, bias_gen pulls
PB to VDD and NS to VSS, and stage2 clamps its gate, which turns off every
branch and leaves OUT high impedance.

The en_low bench starts the follower enabled, takes EN low for 500 us and
high again, and reads the currents over the last 100 us that EN is low. The
currents still fall slowly there, so they are upper bounds on the DC
leakage.

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - With EN low
     - tt
     - Worst
     - Unit
     - Worst at
   * - Supply current
     - 1.6
     - 15.2
     - nA
     - ff_hot
   * - Current that OUT gives to the load
     - 0.55
     - 3.5
     - nA
     - ff_hot
   * - Time from EN's rise until OUT is within 5 mV of INP
     - 1.63
     - 1.93
     - us
     - ss_cold

While EN is low, the gates of the followers keep drifting up through the
followers in weak inversion, which is why the currents settle so slowly.

Ibastil has no clocked logic. EN acts through transistor inverters in
bias_gen, and no logic bench, logic flow or logic fault applies to it.

Electrical characteristics
--------------------------

The table is generated by ``make datasheet-table`` from the values file of the
last whole sign-off run (``signoff run signoff/ibastil.toml``, inside ``make
check``). Its title names that file and the design the run was made from: the
last commit that changed ``cells``, ``layout`` or ``spice``, and whether they
had uncommitted changes. The table below was generated from the values file of
the ``make check`` (916 s) inside a ``.ci/run`` of 2026-12-25 on a clean clone
of commit dad9dae, whose design is that of commit b8e0c92. Its figures are the
same, one for one, as those of the macro's first whole run on the design of
commit 04b9cec. Min and max are taken over the four corners, and over the
sweep points or mismatch samples where a row has them. Typ is the value at tt.
Where a row is judged at one corner only, the Corners column names it.

The Source column says which netlist the figure came from. "extracted
macro" means the macro's product netlist (section Layout), the drawn top
cell with every leaf, extracted with its wiring capacitance. The
conventional reference of the stretch row is a schematic. "schematic" means
every cell as a schematic, and "model" means the Python error model. A row that is not measured yet reads "not measured,
pending".

.. include:: characteristics.rst

Gain of 2
---------

Ibastil is meant for the unity-gain follower, but you can also use it in a
non-inverting gain. Its input capacitance (2.5 to 3.3 pF at 1 MHz, row
input_cap_1mhz) then forms a pole with the feedback divider. With 100 kOhm
from OUT to INN and 100 kOhm from INN to VDD/2, that pole falls near the
loop's crossover and leaves little phase margin. Put a capacitor across the
feedback resistor so that RF CF is about RG Cin. With 3.3 pF the loop is
well damped at every corner.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Gain of 2, 100 kOhm feedback, rated load
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Phase margin without CF (deg)
     - 23.2
     - 25.6
     - 26.1
     - 20.4
   * - Crossover without CF (MHz)
     - 2.03
     - 1.96
     - 1.55
     - 2.03
   * - Phase margin with CF = 3.3 pF (deg)
     - 87.1
     - 94.8
     - 87.1
     - 78.1
   * - Crossover with CF = 3.3 pF (MHz)
     - 4.78
     - 4.90
     - 3.05
     - 4.42

The figures are from the gain2 bench of the ``make check``
run that made the characteristics table. With lower resistances the pole
moves up and CF can be smaller.

Typical performance curves
--------------------------

The curves below and the EMI curves in the next sections are made by
``make datasheet-curves``, which runs each bench through ``signoff sim`` on
the macro's product netlist at the corners of the sign-off configuration, two
simulations at a time. The footnote of each picture names its commands,
corners, run folders and the design, as the table's title does.
``make datasheet`` makes the curves and the table together and prints the
wall time at its end. The curves were last made by ``make datasheet-curves``
on 2026-12-25 on the design of commit b8e0c92, the table's design, in
1254 s.

Open-loop gain and phase
~~~~~~~~~~~~~~~~~~~~~~~~

The loop is broken by a 1 V AC source in series with the feedback wire from
OUT to INN. The loop stays closed at DC, and INN keeps loading OUT as in the
follower. In this run the gain crosses 0 dB once at every corner.

.. figure:: loop_gain.png
   :alt: Open-loop gain and phase against frequency at four corners

   Open-loop gain and phase of the follower, 1 Hz to 1 GHz, with the rated
   load. Product netlist, bench loop_sweep of ``datasheet/datasheet.toml``
   at tt, ss_cold, ss_hot and ff_hot.

Input noise density
~~~~~~~~~~~~~~~~~~~

The noise at OUT of the follower is referred to the input generator, and the
curve includes the 50 Ohm source.

.. figure:: noise_density.png
   :alt: Input-referred noise density against frequency at four corners

   Input-referred noise density, 10 Hz to 10 MHz. The marker is the limit
   of 25 nV/rtHz at 100 kHz. Product netlist, bench noise_sweep of
   ``datasheet/datasheet.toml`` at tt, ss_cold, ss_hot and ff_hot.

Input offset
~~~~~~~~~~~~

.. figure:: offset_histogram.png
   :alt: Histogram of the input offset of 30 mismatch samples

   Input offset of 30 mismatch samples with fixed seeds at tt, with the
   normal curve of the measured sigma and that of the 2.5 mV limit.
   Product netlist, bench offset of ``signoff/ibastil.toml``.

EMI offset against frequency
----------------------------

The EMI curves compare the error model with the transistors of the product
netlist. The
model predicts the offset without a transient. An AC simulation of the
follower gives the phasor that the interferer sets up on every net of the
input stage, the output stage and the tail source. DC simulations of each
transistor alone at its operating point give the second derivatives of its
drain current against its terminal voltages, and these turn the phasors
into a small rectified current. The same follower, simulated near DC, gives
the transfer from a current across that transistor to OUT. The offset is a
sum of signed terms, each a device's rectified current times its transfer
to OUT, grouped into the input pair with its tail, the mirror (diode and
output side), the source followers and the output stage. Every term grows
as the amplitude squared (A^2). At 400 mV and 100 MHz the pair's term leads
at every corner, and the followers' term has the other sign and takes part
of it back. The A^2 law holds only for small drive. The model bench
therefore also averages each device's current over a whole period of the
drive, at 50 mV to 1.2 V, and calls the amplitude where the two results
part by 10 % the model's square-law limit.

.. figure:: emi_vs_frequency.png
   :alt: EMI offset against frequency at 400 mV, model and transistors at four corners

   EMI offset at 400 mV through 50 Ohm on INP, 1 MHz to 1 GHz. Lines are
   the model, filled points the transistors at the rows' frequencies,
   diamonds the transistor sweep between them (tt and ss_hot) and hollow
   squares the conventional PMOS pair. The black line is the 50 mV limit.

The curve shows the magnitude of the offset that a 400 mV sine through
50 Ohm on INP induces. The lines are the model (source: model, from AC and
DC block simulations of the product netlist at the corner), bench
model_sweep of ``datasheet/datasheet.toml``. The filled points are the
transistors at 3, 100 and 800 MHz, and the hollow squares are the
conventional PMOS pair in the same rig, both from bench emi_compare of
``signoff/ibastil.toml``. Both benches ran in the ``make datasheet-curves``
run above. A line is dashed where 400 mV lies above the model's square-law
limit, which is interpolated in log frequency between the points where the
bench computes it. In that run this happens at ss_cold from 11.2 MHz (9 of
the 61 points) and at ss_hot from 6.3 MHz (12 points). At the rows'
frequencies the largest transistor point is 1.82 mV at ss_hot and 100 MHz,
against 1.50 mV from the model, and the conventional pair reaches 27.6 mV
at ss_cold and 800 MHz. Every transistor point at the rows' frequencies has
the model's sign. Two lie more than 6 dB from it: ss_cold at 100 MHz,
-0.06 mV against -0.32 mV from the model, where the pair's and the
followers' terms nearly cancel, and ff_hot at 3 MHz, 0.04 mV against
0.13 mV.

The diamonds are the transistor sweep between the rows (``make emi-sweep``,
Crossings, "EMI offset between the rows"). It peaks at 10 MHz, with 5.43 mV
at tt and 7.72 mV at ss_hot, which is the worst offset of the macro over the
swept points from 3 MHz to 1 GHz (1 MHz was not run), within the 50 mV of
the rows. From 7 to 50 MHz the sweep lies 4.5 to 8 dB above the model at
tt, where 400 mV is inside the model's square-law range by its own test, and
2.6 to 6 dB above it at ss_hot. The model therefore underestimates the band
near the loop's crossover, where the output stage reaches its class-A limit
(Design notes, "The EMI offset peaks near the crossover"), so read the
transistor points there. From 300 MHz up the sweep lies within 1 dB of the
model.

EMI offset against amplitude
----------------------------

.. figure:: emi_vs_amplitude.png
   :alt: EMI offset at 100 MHz against interferer amplitude, model and transistors at four corners

   EMI offset at 100 MHz against the amplitude at the generator, 10 mV to
   1 V. Lines are the model and points the transistors. The
   markers show the 50 mV limit at 400 mV and the 150 mV stretch goal at
   800 mV.

The curve shows how the offset at 100 MHz grows with the interferer
amplitude. The lines are the model (source: model, from AC and DC block
simulations of the product netlist at the corner), bench model_sweep of
``datasheet/datasheet.toml``, and rise as A^2. The points are the
transistors at 200 mV (bench model of ``signoff/ibastil.toml``), 400 mV
(bench emi_compare) and 800 mV (bench emi_800mv), all from the
``make datasheet-curves`` run. Each line turns dashed above that corner's
square-law limit at 100 MHz, from 532 mV at ss_cold to 1171 mV at ff_hot,
where the model is outside its A^2 range. At 200 mV the model and the
transistors agree within 1.7 dB at every corner (figure agreement_db of
bench model), and at 400 mV within 2.1 dB, except at ss_cold, whose
-0.06 mV lies 14.7 dB from the model's -0.32 mV. At 800 mV the transistors
leave the A^2 line at every corner. ss_cold and ss_hot rise to +20.5 and
+23.5 mV, where the model is outside its A^2 range, and tt and ff_hot
change sign, to +2.43 mV against -1.82 mV from the model and to +0.75 mV
against -0.43 mV. The plot shows magnitudes, so a change of sign is not
visible on it. These four points and the one at ss_cold and 400 mV are the
only ones on this curve more than 6 dB from the model in the run. Read the transistor points above 400 mV.

EMIRR
-----

.. figure:: emirr.png
   :alt: EMIRR against frequency, model and transistors at four corners

   EMIRR from the amplitude that reached INP from a 400 mV generator
   behind 50 Ohm, referred to 100 mV peak, 1 MHz to 1 GHz. Lines are the
   model, filled points the transistors and hollow squares the
   conventional PMOS pair. The black line is the EMIRR at which the offset
   reaches the 50 mV limit, from the model's pin amplitude at tt.

The EMI rejection ratio expresses the same offsets in decibels. It is
referred to a 100 mV peak interferer as
EMIRR = 20 log10(Vpin^2 / (100 mV x abs(offset))), where Vpin is the
amplitude that reached INP and not that of the generator
(Electromagnetic Interference (EMI) Resisting Analog Integrated Circuit
Design Tutorial, section 6.2, equation 6.1). The pin's input capacitance
and the 50 Ohm source form a low-pass, so Vpin falls below 400 mV towards
1 GHz, and it falls further at INP of Ibastil than at the input of the
conventional pair, which carries less capacitance. A higher EMIRR is
better. The lines are the model (source: model, from AC and DC block
simulations of the product netlist at the corner), computed from the
offset_400mv and pin_400mv of bench model_sweep of
``datasheet/datasheet.toml``. pin_400mv is the magnitude of INP's phasor
in the model's AC run, scaled to the 400 mV generator. The lines are dashed
where the model is outside its A^2 range at 400 mV, as in the frequency
curve. The points are computed from the offsets and pin amplitudes that
bench emi_compare of ``signoff/ibastil.toml`` prints for each amplifier, in
the same ``make datasheet-curves`` run. Each pin amplitude is that of the
interferer's frequency on the amplifier's own input over the averaging
windows. The lowest transistor points are 58.7 dB at 100 MHz and 60.9 dB at
800 MHz, both at ss_hot. The model's lowest is 51.5 dB at ss_hot near
13 MHz and 54.9 dB at ss_cold near 16 MHz, where it lies outside its A^2
range, and 55.5 and 56.5 dB at tt and ff_hot, near 14 MHz. The transistor
sweep between the rows gives less there than the model: 49.4 dB at tt and
46.3 dB at ss_hot at 10 MHz (Crossings, "EMI offset between the rows").

Supply-pin immunity
-------------------

An interferer can also reach Ibastil through its supply. The supply-pin
bench injects it in the manner of direct power injection (IEC 62132-4),
with the follower as in the EMI rows and every other input held by the
bench's own clean supply.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Value
   * - DC supply to the VDD pin
     - through 5 uH in series with 1 Ohm
   * - Interferer
     - zero-mean sine from a 50 Ohm generator, 400 mV open-circuit
       amplitude (-4 dBm available power), through 6.8 nF onto the VDD pin
   * - Frequencies
     - 3, 100 and 800 MHz for the row, and 20 MHz reported beside it, each
       run from the operating point
   * - INP, load return, IBIAS, EN
     - from the bench's clean supply (INP at VDD/2 through 50 Ohm)
   * - VSS
     - the bench's ground, not injected
   * - Package
     - none, the generator drives the die's pad

The figures of this section come from the ``make check`` run that made the
characteristics table, on the product netlist, unless the text names
another run. The figure is the shift of
OUT's mean, taken by the same extraction and
refusals as the EMI rows, and the last two windows must also agree within
0.1 uV or 10 %. Ibastil holds its own VDD pin with 108 pF of MOS decoupling
(the leaf decap, 111 to 120 pF at the pin with the rest of the chip, and
0.34 Ohm in series, 0.55 Ohm with its wiring), so the pin keeps 106 to
113 mV of the generator's 400 mV at 100 MHz and 14 to 15 mV at 800 MHz, but
still 386 mV at 3 MHz. That capacitance resonates with the 5 uH at 6.5 to
6.8 MHz, and the generator's 50 Ohm damps the resonance, so the pin shows no peak. Inside,
PB is held to VDD and NS to VSS by MOS capacitors in bias_gen, so that the
tail source, the output stage's load and the follower sinks see little
supply ripple between gate and source.

At the row's three frequencies the supply-pin offset is at most 0.0038 mV
at every corner (bench supply_pin), against the project's row of 50 mV and
its goal of 10 mV. The band between the resonance and the decap's corner
carries more, because the pin still keeps most of the generator's amplitude
there while the loop's gain has fallen. The bench's 20 MHz point gives the
figure of row supply_pin_offset_20mhz, at most 0.023 mV. At 100 MHz the
model's terms, run with the VDD pin as the generator, agree with the model
bench's own injection transient within 0.37 dB at every
corner (rows supply_model_100mhz, supply_transistor_100mhz and
supply_model_agreement of the sign-off run). The model puts the largest
supply-pin offset between about 8 and 25 MHz, at 0.015 to 0.029 mV, and the
transistor points at 20 MHz (5.9 uV at tt, 12 to 23 uV at the other
corners) lie within 0.6 dB of its curves. Injection on
VSS was not run, so no figure is given for it. If your chip's ground carries
interference, treat Ibastil's immunity to it as unknown. The same holds for
interference on IBIAS and EN, which the bench feeds from its clean supply.
No package was modelled. Your bond wire and lead (1 to 3 nH) will resonate
with the decap at roughly 290 to 480 MHz (an estimate, not simulated), so
include them when you simulate your own supply network. The decap's thick
oxide carries the full supply (3.6 V at ff_hot) over 24,000 um2. The kit's
process specification rates the HV devices' gate at 3.3 V (VGS maximum at
27 C, L of at least 0.6 um), and its documents give no area or lifetime
rating for the gate oxide, so at the 3.6 V corners the decap, like every
gate that sees the whole supply, runs above that rating. This is stated, not
resolved.

.. figure:: supply_pin_offset.png
   :alt: Supply-pin EMI offset against frequency, model and transistors

   Supply-pin EMI offset, 400 mV at the generator, 1 MHz to 1 GHz. Lines are
   the model with the VDD pin as its generator (bench model_sweep of
   ``datasheet/datasheet.toml``), points the transistors (bench
   supply_pin of ``signoff/ibastil.toml``). Points below the axis floor are
   drawn on it as triangles.

Supply rejection
~~~~~~~~~~~~~~~~

.. figure:: psrr.png
   :alt: PSRR from VDD to OUT against frequency at four corners

   Supply rejection of the follower, from VDD to OUT, 1 kHz to 100 MHz, with
   the rated load. Product netlist, bench psrr_sweep of
   ``datasheet/datasheet.toml`` at tt, ss_cold, ss_hot and ff_hot.

The PSRR is 106 to 111 dB at 1 kHz and 90 to 110 dB at 100 kHz over the
four corners (bench psrr, rows psrr_1khz and psrr_100khz of the
characteristics). It falls to 35 to 37 dB between 25 and 32 MHz and is 40 to
41 dB at 100 MHz. The PB and NS holds raise it there (32.6 dB without them
at 100 MHz, tt, in the ``signoff sim`` runs of the Design notes, section
"Supply-pin levers"). The decap plays no part in this bench, whose supply is an
ideal source, but it lowers what reaches the pin from a real one.

Layout
------

.. figure:: ibastil_layout.png
   :alt: Drawn layout of the ibastil macro

   The ibastil macro, rendered by ``make layout-png``. The decap runs along
   the left edge, emi_core sits in the middle with stage1_load abutting it at
   TAIL, and bias_gen and stage2 sit on the right.

The macro is 456.26 um wide and 360.815 um high (164,625 um2, the LEF's
SIZE). Place it from its LEF abstract, ``build/layout/ibastil/ibastil.lef``,
which ``make layout`` writes from the drawn macro together with its GDS,
``build/layout/ibastil.gds``. Every pin is a labelled shape on the edge of
the outline.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 60

   * - Pin
     - Metal
     - Edge
     - Shape
   * - VDD
     - TopMetal2
     - left
     - 15.65 x 24.0 um, on the decap's supply feed
   * - VSS
     - TopMetal2
     - left
     - 4.0 x 9.0 um, on the decap's VSS bar
   * - INP
     - Metal3
     - bottom
     - 1.0 um wide, 77.35 um right of the core's axis
   * - INN
     - Metal3
     - bottom
     - 1.0 um wide, 77.35 um left of the core's axis, INP's mirror image
   * - OUT
     - Metal4
     - top
     - 1.2 um wide, 14.3 um from the right edge
   * - IBIAS
     - Metal4
     - right
     - 1.4 um wide
   * - EN
     - Metal4
     - right
     - 1.4 um wide

VDD and VSS arrive on TopMetal2 so that your supply straps can reach them
over the macro's edge. INP and INN leave the bottom edge as mirror images,
so that their wiring to your pads can stay symmetric, and OUT leaves from
the top edge, away from them. When you tie OUT to INN for the follower, cross
INP's wire only at right angles and on a metal that is not next to Metal3.
The LEF obstructs every routing layer from Metal1 to TopMetal2 over the
whole outline, apart from the pins. The macro holds 26,792 um2 of MIM (CB, CG, CT and CX in emi_core,
CC in stage2, C1 in bias_gen), which your chip's MIM budget must allow. The
kit recommends at most 174,800 um2 for a whole chip (rule MIM.gR).

The SPICE view of the macro is its product netlist,
``build/product/ibastil.spice``, which ``make product`` writes. It is Magic's
flat extraction of the drawn macro, with wiring capacitance and coupling
between nets, to which ``spice/product.py`` adds the pair wells' junction
capacitance on TAIL (CW, 158.8 fF from the drawn wells' area and perimeter,
because neither the kit's MOS models nor the extraction carry it) and in
which it writes the decap's identical fingers as one device with m. The
schematic that LVS matches it to is ``spice/ibastil.spice``, which holds the
five leaf instances only. Every row of the characteristics is simulated on
the product netlist. The extraction carries capacitance and no resistance,
so the input wiring's 12 Ohm or so is left out, which makes the offset at
800 MHz look some 20 % larger than it is (a lumped-resistor trial in the
review of the macro). The conventional pair of the stretch row is a reference
and not part of the macro, so it is simulated from the leaves' schematics.
The xschem symbol ``cells/ibastil.sym`` carries the seven pins in the
subcircuit's order.

.. figure:: emi_core_layout.png
   :alt: Drawn layout of the input core

   The drawn input core, emi_core, rendered by ``make layout-png``. Its area
   is 54,327 um2 (figure emi_core.area_um2 of
   ``signoff run signoff/emi_core.toml``, which passes DRC and LVS on it).

.. figure:: leaves_layout.png
   :alt: Drawn layouts of bias_gen, decap, stage1_load and stage2

   The other drawn leaves, left to right bias_gen, decap, stage1_load and
   stage2, rendered side by side by ``make layout-png``.

The macro and each leaf have their own sign-off configuration in
``signoff/``, which passes the kit's DRC and LVS. The macro's configuration
also judges its LEF and the match of INP's and INN's capacitance at 800 MHz,
and each leaf's configuration holds one or two rows on the leaf alone at
every corner.

.. list-table::
   :header-rows: 1
   :widths: 14 18 14 22 32

   * - Leaf
     - Size
     - Area
     - MIM
     - Own rows, worst corner
   * - emi_core
     - 159.0 x 341.7 um
     - 54,327 um2
     - 18,098 um2 (CB, CG, CT, CX)
     - follower flatness 1.050 (ss_hot), 0.95 to 1.1
   * - stage1_load
     - 21.2 x 12.7 um
     - 269 um2
     - none
     - tail current 200.5 uA (ss_hot), 160 to 240 uA; TAIL's load 37.0 fF
       (ss_hot), at most 38 fF
   * - stage2
     - 131.3 x 88.6 um
     - 11,637 um2
     - 5,330 um2 (CC)
     - gain from D2 23.0 dB (ss_hot), at least 21 dB
   * - bias_gen
     - 116.0 x 229.7 um
     - 26,650 um2
     - 3,364 um2 (C1)
     - sink reference 59.8 uA (ss_cold), 40 to 160 uA
   * - decap
     - 346.3 x 110.3 um
     - 38,170 um2
     - none
     - impedance 15.0 Ohm at 100 MHz, at most 20 Ohm; 1.96 Ohm at 800 MHz
       with its wire resistance, at most 2.5 Ohm (both ss_hot)

Each layout script prints its leaf's MIM area, and the macro's script prints
their sum. The figures come from the
``make check`` run that made the characteristics table, and the sizes from
``make layout``.
