Design notes
============

Each entry is a failure met while the design was built, with its cause and the
fix that was taken. Every figure is from a simulation of the schematic at
typical (tt, 3.3 V, 27 C) unless the entry names another corner or the extracted
core, and each entry names the run.

First-stage gain short by 7 dB
------------------------------

In a flat operating-point run of the first-cut core in plain ngspice, with
ideal currents in place of bias_gen, a 2 um mirror (M3, M4 at 90 um / 2 um)
gave the first stage only 39 dB and the follower loop about 66 dB. M4's output
conductance (5 uS at 100 uA) dominated the pair's 0.57 uS. The mirror was lengthened to 5 um at the
same Vov (225 um / 5 um), which brings M4 to 2.1 uS in the same run, and the
loop to 71.6 dB in the loopgain bench of the sign-off run. M6
stays at 1 um, with its width set so that D2 sits within 20 mV of D1, because a
5 um M6 would put about 10 pF on D2.

A follower balanced in the follower drive raised the 100 MHz offset
--------------------------------------------------------------------

CT was first enlarged until the measured follower transfer was flat from
1 MHz to 800 MHz (56 um square, 4.7 pF), because the tail moves half as far as
G2 and halves CT2's effect. In ``signoff sim`` runs of emi_100mhz, with ideal
currents in place of bias_gen, the 100 MHz offset rose from 3 mV (30 um) to
20 mV (56 um). A large
CT1 couples the tail's swing into G1, whose follower then carries an RF
current and rectifies it. CT is now sized as the specification states, from
operating-point values with gm CT = gmb CB at typical (30.4 um square,
1.39 pF), and the flatness is reported beside the residual.

Start-up injector never turned off
----------------------------------

In the plain ngspice runs of bias_gen alone, loaded with the tail, M7 and the
two sinks, the start-up pull-up (0.5 um / 20 um, gate at VSS) sourced about
3 uA, more than the 2 um / 2 um sense device could sink, so the injector stayed
on and the reference ran at about 26 uA. The pull-up is now two 0.5 um / 100 um
devices in series (about 0.2 uA) and the sense device is 5 um / 2 um.

Timestep too small at the EN edge
---------------------------------

In the same bias_gen runs, with every long start-up device gated by ENB,
their middle nodes floated when off and were kicked above VDD at the EN edge,
and ngspice stopped. The long
devices now have their gates at VSS, and one small switch (MPS0), gated by ENB,
sits below them next to the start node. The chain rests at VDD, and its charge
also shortens the restart from about 1 us to 0.2 us.

Saved vectors lost after reset
------------------------------

In their first ``signoff sim`` runs, the benches that run three frequencies
in one deck (emi_800mv, emi_compare) wrote every node of the 100 MHz and 800 MHz runs, about 400 MB, and the offset
script found no sink currents. ngspice's ``reset`` clears the save list, so each
run now names its vectors again after the reset.

A stuck reference gave no start-up figure
-----------------------------------------

In the faults check of the first whole sign-off run, with the
stuck_beta_multiplier fault planted, the start-up bench refused to print a
figure, and signoff counted that as an error, not a caught fault. A run
whose sinks are not live at its end has not started within the run, so the
bench now prints the run's length after the ramp (60 us), a lower bound that
fails the row.

Noise with no margin at ss_hot
------------------------------

The first cut met the noise row by 1.8 % at ss_hot (24.56 nV/rtHz in the
noise bench of the first sign-off run). The device budget below comes from
``make noise-budget`` (a .noise run with a per-device summary at 100 kHz,
ss_hot, schematic), referred to the input, in nV/rtHz. The mirror came first
because its gm at a Vov of 0.2 V was larger than the pair's at 0.32 V.

============  ==========================  ==========================
Device        First cut (total, thermal)  Now (total, thermal)
============  ==========================  ==========================
M3, M4        11.9, 9.4 each              7.6, 6.1 each
MP1, MP2      10.8, 8.2 each              9.4, 7.4 each
MF1, MF2      5.2, 2.9 each               5.2, 2.9 each
MS1, MS2      3.8, 2.5 each               3.8, 2.5 each
Total         24.56                       19.35
============  ==========================  ==========================

The mirror went from 225 um / 5 um to 100 um / 8 um, which raises its Vov and
lowers its gm, and the pair went from 100 um / 2 um to 150 um / 2 um, which
raises its gm and keeps its linear range at ss_cold (square root of 2 times
Vov_P, 367 mV against the 360 mV needed). The cost is headroom, because D1
sits about 0.1 V higher. M6 was narrowed from 160 um to 64 um to follow D1,
which cost gm6, and Rz was lengthened from 8 um to 18 um (about 2.3 kOhm) to
move the zero past the output pole, which took the phase margin at ff_hot from
54 to 74 degrees in ``signoff sim`` runs of loopgain. CT was resized from the
operating-point values, because the wider pair adds gate capacitance at G1
and G2. The first ``make crossings`` run then missed the headroom row at
sf_cold with INP at the trough (the crossings record), so the mirror was
widened to 140 um / 8 um, which cost 0.3 nV/rtHz. The table's last column is
``make noise-budget`` at 100 um / 8 um. With 140 um / 8 um the worst corner
gives 19.68 nV/rtHz on the schematic (``signoff sim`` of noise at ss_hot) and
19.40 nV/rtHz on the extracted core in the sign-off run named in the README.

The extracted core doubled the 100 MHz offset
---------------------------------------------

On the schematic with the new sizes the 100 MHz offset was 5.2 mV at tt (the
sign-off run after the noise change, schematic core). In the first sign-off
run on the extracted core it was 11.6 mV at tt, and the
800 MHz offset 9.7 mV, against 50 mV. Two changes came together. CW, which had
been an estimate of 120 fF, was computed from the drawn wells as 248 fF
(``spice/ibastil.spice`` gives the figures), and the wiring adds about 360 fF
to each of G1 and G2, of which 63 fF goes to TAIL. With CW at 248 fF the
schematic gives 7.7 mV (``signoff sim --schematic``), so the wiring gives the
rest. CT was resized so that the balance measured on a copy of the extracted
core is met at tt (25.8 um square, residual 0.7 %).

The binding rows keep a margin of more than four times, but the stretch row
against the conventional pair is missed on the extracted core. Three attempts
and one measurement were recorded, each a ``signoff sim`` run of emi_100mhz
or emi_compare on the extracted core.

#. CT of 22, 25.8, 30 and 34 um square gave 11.56, 11.65, 12.05 and 12.79 mV
   at tt, so CT is not the lever, and a larger CT makes it worse.
#. The conventional pair still had the old 120 fF estimate for its wells,
   although its pair has the same sizes and wells. With the same CW for both,
   the ratio at ff_hot fell from 0.60 to 0.40 (emi_compare at ff_hot).
#. CW is the lever for Ibastil's own offset. Halving it gives 8.5 mV at tt
   (``make cw-sensitivity`` before the next step).
#. The two dummy wells at the ends of the pair were tied to TAIL and carried
   a fifth of CW, so they were moved to VDD, with a VDD trunk from the
   follower row. CW fell from 248 fF to 193 fF and the 100 MHz offset at tt
   from 11.65 to 10.00 mV. The reference pair, drawn the same way, gains as
   much, so the ratio at ff_hot stayed at 0.40 (9.10 mV against 22.5 mV).

The row stays printed as missed, with its best figure (0.40 at ff_hot), and
stands in ``signoff/pending``.

Start-up stopped at a crossing
------------------------------

In the ``make crossings`` run after the dummy wells were moved to VDD, the
startup bench at fs_cold with the 1 ms supply ramp stopped with a timestep too
small at the bench's EN node, with the core extracted and with its schematic
alike. EN was fed through its 1 kOhm pad resistance into gate capacitance
alone, a time constant of picoseconds, and the stop came about 0.4 ms into the
ramp, as the bias came up. The cause inside the solver was not traced further. The rig now gives EN a pad capacitance
of 1 pF, as IBIAS already had, and the same run settled (0 us after the ramp,
``signoff sim`` at fs_cold). The next ``make crossings`` run stopped in the
same way at ss_cold_bcs, so the startup bench now holds its step under a
20000th of the ramp (50 ns for the 1 ms ramp) instead of a 2000th. Every
crossing then settles, and the 1 us ramp, which catches the stuck
beta-multiplier, keeps its 20 ns step.

The model's follower term was a third low
-----------------------------------------

The first model bench took each device's second derivatives by central
differences with a 10 mV step. At tt it gave -1.68 mV at 200 mV and 100 MHz,
against -2.35 mV from the transistors (``signoff sim`` of the 200 mV
transient on the extracted core at the four corners, before the model was
written: -2.35, -2.18, -1.03 and -2.19 mV at tt, ss_cold, ss_hot and ff_hot).
The miss was found by averaging each device's current over one period of its
actual drive, which needs no derivatives. That average agreed with the
transistors, and device by device it matched the derivatives everywhere but
at MF2, whose term came out at 0.66 of it. The follower's gate and source
swing almost together, so its term is the small difference of large
second-derivative products, and the step's truncation error, about 1 % in
each derivative of a weakly inverted device, grew to a third of the term. The
step is now 1 mV with tight solver tolerances in the device deck, and MF2's
term is within 2 % of the period average at 50 mV. The model then gave
-2.28 mV at tt, 0.25 dB from the transistors (``signoff sim`` of the model
bench at tt, model against the extracted core).

Device sweeps as separate instances were slow
---------------------------------------------

The period averages for the datasheet's sweep were first written as one
device instance for every drive point, about 11 000 instances in one
operating point. ngspice ran for more than 15 minutes before it was stopped.
Each device is now one instance whose nets follow a table through one DC
sweep, and the same deck runs in under a second.

EMI benches spent their time starting up
----------------------------------------

Every EMI bench ramped the supply, waited 4 us for the start-up and the loop,
and ran the whole wait at the interferer's time step. That wait was more than
nine tenths of the CPU time at 100 and 800 MHz, and the three-frequency
benches took up to 10 minutes a corner in the sign-off run of the drawn core.
The benches now start from the operating point (``powered=1`` in the rig),
with one averaging window before the interferer. The start-up itself is
shown by the start-up and follower benches, and the EMI benches still print
no figure unless the sinks, the supply current and OUT are live before the
interferer starts. At tt, the five EMI benches gave the same offsets to
0.01 mV as in the sign-off run of the drawn core (for example 9.9991 mV at
100 MHz, ``signoff sim`` of each at tt on the extracted core). The simulated time fell from 4.4 to
0.7 us at 100 MHz and from 4.5 to 0.6 us at 800 MHz.

The drawn core's tail sits below the gates' mean
------------------------------------------------

On the extracted core, TAIL follows the gates' mean to only 0.91 at 100 and
800 MHz at every corner (hc in the model bench), because TAIL's own load (CW,
MT's drain, the pair's drain junctions and wiring, about 0.36 pF) stands
against the gates' drive. The follower is also not flat where it works: the
specification's balance was sized with TAIL held, while in the follower drive
TAIL moves about half as far as G2, so CT counts only about half on G2
(flatness 1.080 at tt, 1.065 to 1.115 over the corners, and a residual of
-42 % in the follower drive from ct_balance at tt).

The model now solves INP, G1, G2 and TAIL as coupled nodes from each device's
small-signal values and the cells' capacitors (``model/smallsignal.py``), and
agrees with the AC runs' H_F and hc within 0.7 % at every corner (model bench
at the four corners on the extracted core). Its first version stamped a
device whose terminals share a net (the pair's bulk on its source, the mirror
diode) only once, which put TAIL at 0.45 of the gates at 1 MHz. The matrix is
now added element by element, and a test of a diode covers it.

``python3 -m model.size_balance`` on those parameter sets gives the lever that
the transistors then confirmed. A capacitor from each pin to TAIL (CX) alone
needs 3 to 4.7 pF to null hc in the follower drive, because INN sits at OUT
and CX1 then loads TAIL. Raising CT by 1.5 or cutting CB to 0.7 flattens the
follower but makes the follower term negative at every corner (the quiet
side's G1 is pulled by TAIL through CT1), with a worst 400 mV offset of 5.7
and 7.7 mV in the model. A capacitor from each G to VSS (CG, the follower's
bulk, as the reference thesis' Cbs1 in section 5.2.2) counts fully on G2 and
holds G1, so the model sized CG at +1.10 pF (flat at tt) and CX at 1.93 pF
together, with a worst of 2.70 mV over the corners and CW from 0.5 to 2
times. A trial with CX at 2.0 pF and CG at 1.0 pF as kit MIMs placed in the
SPICE level beside the extracted core (``signoff sim`` of emi_100mhz,
emi_800mhz, emi_3mhz, emi_800mv, loopgain, headroom and the model bench at the
four corners) gave 0.38, 0.88, 2.63 and 0.49 mV at 100 MHz and 0.05, 0.31,
1.14 and 0.03 mV at 800 MHz (tt, ss_cold, ss_hot, ff_hot), 28.5 mV worst at
800 mV, a phase margin of 70.8 deg worst and a model agreement of 0.05 to
0.37 dB. It costs pin amplitude: INP receives 302 mV of 400 at 800 MHz at tt
(362 mV without). The model on the trial's own parameter sets prefers CX at
6 units (1.51 pF) with CG at 4 units. CX was then drawn at 1.25 pF (next
entry), and CG is not drawn yet.

The first drawn CX and the tighter pair wells
---------------------------------------------

CX1 and CX2 were drawn at 1.25 pF each (5 units of the CT unit) in one
common-centroid array with CT1 and CT2, all top plates on TAIL and the bottom
plates on G1, G2, INN and INP, with INN and INP taken up the sides of the core
so that they cross neither G1 nor G2. MP2 now sits in one well, and the three
pair wells on TAIL have no guard ring but an n-tap stripe on their outer
sides, which takes them from 1025 to 881 um2 and from 257 to 206 um, and CW
from 193 to 159 fF. ``signoff sim`` of emi_100mhz and emi_800mhz at tt on the
extracted core gave 2.42 and 2.20 mV (10.0 and 8.40 mV before), with 339 mV
reaching INP at 800 MHz. The cell grew from 157.5 um by 279.6 um to 157.5 um
by 322.2 um, and DRC, LVS and the project's rule measurement pass. CG and the
model's unit counts (CX at 6 to 8 units, CG at 4) are still to be drawn.

A follower balanced with TAIL held was not flat where it works
---------------------------------------------------------------

With CX at 1.25 pF the follower was still not flat in the follower drive.
ct_balance gave a flatness of 1.093 at tt (1.079 to 1.128 over the corners)
and a residual of -45.8 % at tt (``signoff sim`` at the four corners on the
landed core), because CT had been sized with TAIL held,
while in the follower drive TAIL moves with G2 and takes about half of CT's
load off it. A larger CT cannot make up for it, because it pulls the quiet
side's G1 after TAIL (the entry on the first balance above). CG, a MIM from
each gate to VSS, counts fully on G2 and holds G1, so the balance now takes
CG as the part of CT in all that goes to VSS.

``python3 -m model.size_balance`` on the model bench's parameter sets of the
landed core (``signoff sim`` of the model bench at the four corners) asked
for 0.38 pF more CX and 1.12 pF of CG, flat at tt, with a worst of 2.32 mV
over the corners and CW from 0.5 to 2 times. Two points were then tried with
kit MIMs placed in the SPICE level beside the extracted core, one more CX
unit from each pin to TAIL and CG from each gate to VSS (``signoff sim`` of
emi_100mhz, emi_800mhz, ct_balance and the model bench at the four corners).

=============================  ================  ============  ==============
CG                             Worst at 100 and  Residual at   Model
                               800 MHz, 400 mV   tt            agreement
=============================  ================  ============  ==============
1.12 pF, flat at tt            1.87, 0.81 mV     -1.9 %        0.16 to 0.54
                                                               dB, 5.64 dB at
                                                               ff_hot
1.01 pF, four units as CT      1.69, 0.70 mV     -6.6 %        0.12 to 0.50
                                                               dB
=============================  ================  ============  ==============

At 1.12 pF the 200 mV, 100 MHz total at ff_hot fell to +0.0055 mV on the
transistors against +0.0105 mV from the model, so model_agreement missed
although the model was off by only 0.005 mV. The transient resolves that
figure: with 300 points a period and reltol 1e-6 it gave 0.0058 mV, against
0.0055 mV with the bench's 100 points and 1e-4. The model's second
derivatives resolve it too, because the period average of each device's
exact current gave 0.0106 mV against 0.0105 mV. The remaining error of
0.005 mV is about a thousandth of each pair device's term and was not traced
further, so a corner that close to zero cannot be shown against the model. CG was therefore drawn as four units of CT's own 12.9 um unit,
where every corner's 200 mV total lies at least 0.10 mV from zero. That
point also gave the lower worst offset on the transistors. It leaves the
residual at tt at -6.6 % in the trial (-4.9 % drawn), and the model's worst
over the CW range at 2.65 mV against 2.27 mV at 1.12 pF. The model then put
CX at six units (1.51 pF), with 2.64 mV at seven units and 3.12 mV at eight,
and six units load the pin least.

Both were drawn (CG above the balance channel as a common-centroid row of
eight units, CX as six units in the CT array, which now has two rows of ten).
The cell grew to 159.0 um by 341.7 um. In the sign-off run of the README the
worst EMI offset at 400 mV is 0.62, 1.57 and 0.63 mV at 3, 100 and 800 MHz
(0.54, 2.72 and 2.71 mV before), 28.9 mV at 800 mV (34.8 mV before), and
0.019 to 0.080 of the conventional pair. In the model bench of the same run
the pair and follower terms at 200 mV and 100 MHz are +0.35 and -0.53 mV at
tt and +0.43 and -0.11 mV at ss_hot (-0.71 and +0.17, -0.56 and +1.13 mV
before). The flatness of the core alone (core_flatness) went from 1.089 to
1.137 over the corners to 1.007 to 1.050, and its window moved from 1.05 to
1.2 to 0.95 to 1.1.

The spread over the corners (residual +1.7 % at ff_hot to -18.7 % at ss_hot)
was not narrowed through the followers' bias or size, and no trial of it was
run. It follows the followers' body-effect ratio gmb/gm, 1/H_F - 1 at 1 MHz in
ct_balance, which is 0.222 at ff_hot, 0.229 at tt, 0.240 at ss_cold and 0.260
at ss_hot in the same run, while CT/CB is fixed by MIM. That ratio goes with
the square root of the surface potential plus the source-to-bulk voltage, so
the common mode at VDD/2 and the temperature set it in weak and in strong
inversion alike, and a change of the followers' current density would move
it little. A follower moved out of weak inversion would also cost headroom at
the sf_cold trough and noise at ss_hot, and every goal holds without it.

The injection bench stopped at its first step at 800 MHz
----------------------------------------------------------

The first supply-pin bench fed the generator from VSS through its 50 Ohm and
the 6.8 nF onto the VDD pin. In ``signoff sim`` at tt the 3 and 100 MHz runs
finished, but the 800 MHz run stopped at 0.3 ps with "timestep too small",
with any step from 25 to 31 ps and with or without 10 kOhm across the 5 uH.
The same deck ran with the capacitor returned to VSS, so the 3.3 V of DC
across 6.8 nF was the trouble. The generator now returns to the DC supply's
own terminal, which is AC ground as VSS is, so the injection capacitor holds
no DC and the network is otherwise unchanged.

One large MOS capacitor had 35 Ohm in series
--------------------------------------------

The decap was first one sg13_hv_nmos of 4800 um / 5 um in 960 fingers
(107 pF). With the PB and NS holds in place it left 113 mV on the VDD pin at
100 MHz but 164 mV at 800 MHz (``signoff sim`` of supply_pin at tt), about
four times what 107 pF should leave. An AC run of the device alone gave 35 Ohm
of series resistance at every frequency and for any finger count, and a
single 5 um / 5 um device gave 37 Ohm. The kit's model adds a fixed gate
resistance to every instance (rgo, 35 Ohm for the NMOS and 15 Ohm for the
PMOS). The decap is now 480 units of 10 um / 5 um in two fingers, which is
how it will be drawn, and its series resistance fell to 0.076 Ohm
(107.7 pF at tt). The VDD pin then keeps 14.5 mV at 800 MHz. That resistance
comes from the count of instances, not from the channel, so the drawn decap
must keep 480 separate devices in its extraction. The kit's model with its
channel resistance (rfmode 1) gives 0.30 Ohm, which changes the 800 MHz pin
amplitude by about 1 %. The PB and NS holds are single devices, because
their 15 and 35 Ohm are small beside their reactance of about 400 Ohm at
100 MHz. At 800 MHz MCNS's 35 Ohm is comparable to its 50 Ohm of reactance,
which the full simulations include.

Supply-pin levers
-----------------

With 400 mV at the generator, the first supply-pin runs on the design as it
stood (no decap, PB and NS held only by their own gate loads) gave 0.150 mV
at 100 MHz at tt and 0.198 mV worst at ss_cold. PB followed VDD to 0.353 of
the pin's 0.393 V, so MT and M7 saw about 40 mV of gate-source ripple. Each
lever was tried on its own in ``signoff sim`` of supply_pin at tt, with the
schematic leaves and the extracted core, and variants of the SPICE top.

================================  ==========  ==========  ===========  ==========
Lever                             Offset at   Offset      VDD pin at   PSRR at
                                  100 MHz     worst of 3  100 / 800    100 MHz
                                                          MHz
================================  ==========  ==========  ===========  ==========
None                              0.150 mV    0.150 mV    393 / 382    32.6 dB
                                                          mV
PB and NS holds (4 pF each)       0.018 mV    0.018 mV    398 / 386    40.8 dB
                                                          mV
Decap (107 pF)                    0.012 mV    0.012 mV    112 / 15 mV  32.6 dB
Both                              0.0014 mV   0.0034 mV   113 / 15 mV  40.8 dB
================================  ==========  ==========  ===========  ==========

The first three rows come from runs with 20 settling periods at 100 MHz,
and the last from the sign-off run of the design with 60 (next entries).
Both were kept. The holds are MOS capacitors in bias_gen (MCPB from PB to
VDD, a PMOS, and MCNS from NS to VSS, an NMOS). MCPB is strongly inverted
(PB sits 1.02 V below VDD at tt). MCNS is only moderately inverted, because
NS is 0.70 V at tt against a threshold near 0.59 V, so it gives less than
4 pF.
They also raise the PSRR at 10 MHz from 40.2 to 46.9 dB (psrr bench at tt),
and leave it unchanged at 1 and 100 kHz (110.0 and 100.2 dB). The decap is the
leaf ``decap``, sized so that the pin keeps less than a third of the
generator's amplitude at 100 MHz. It resonates with the 5 uH at about 6.7 MHz,
which the generator's 50 Ohm damps, and it raises the pin amplitude at 3 MHz
from 374 to 386 mV. With both, the worst supply-pin offset over the four
corners is 0.0034 mV (ff_hot, 3 MHz) in the sign-off run of the design.

The supply row catches no slip in the new parts
-----------------------------------------------

Slips that a designer could make in the decap and the holds were planted in
variants of the SPICE top and of bias_gen and run in ``signoff sim`` of
supply_pin. The worst offsets, against the row's 50 mV, were as follows.

=============================================  ==============================
Slip                                           Worst of 3, 100 and 800 MHz
=============================================  ==============================
Decap left off                                 0.018 mV (tt)
PB's hold to VSS in place of VDD               0.55 mV (tt)
The two holds' gates swapped                   0.62 mV (tt), 2.01 mV (ss_cold)
Decap on ENB in place of VSS                   0.015 mV (tt)
Decap on NS in place of VSS                    no figure at tt, the 100 MHz
                                               mean still drifting near
                                               0.7 mV
Decap on PB in place of VDD                    17.4 mV (tt), 26.0 mV
                                               (ss_cold), 15.2 mV (ss_hot),
                                               4.45 mV (ff_hot)
=============================================  ==============================

The follower rejects the supply by its symmetry, so no slip in these parts
comes near 50 mV. The project's goal of 10 mV is therefore a gating row of
its own (supply_pin_goal), and the last slip is the planted fault
decap_on_pb, which that row catches at three corners. The 50 mV row does not
catch it.

The first faults check (``signoff run signoff/ibastil.toml --only faults``)
did not count decap_on_pb as caught, although the goal row missed at three
corners, because at ff_hot the bench gave no figure. There the 3 MHz mean
was still falling by 0.3 mV a microsecond 3.3 us after the onset, as PB and
the IBIAS filter settled. The 3 MHz run now settles for 16 periods in place
of 4 (8.5 us in all), after which the faulty ff_hot run gives 4.45 mV with its
last two windows 0.07 mV apart. The whole bench takes about a minute a corner.
The figures in the table above for this slip come from the longer run.

The holds moved the input-pin figures
-------------------------------------

The sign-off run of the design with the decap and the holds (``make check``
of commit 94c830d) moved some binding figures against the run before them,
although no other circuit or bench had changed. The worst EMI offset at
3 MHz went from 0.62 to 0.99 mV at ss_hot, at 100 MHz from 1.57 to 1.65 mV,
the start-up time after the 1 us ramp from 1.21 to 1.51 us at ss_hot, and
the model's agreement from 0.50 to 0.58 dB at ff_hot. ``signoff sim`` of
emi_3mhz at ss_hot on variants of bias_gen gave 0.62 mV with no holds,
0.64 mV with MCNS alone and 0.98 mV with MCPB alone, so the PB hold causes
the 3 MHz move. Its mechanism was not traced. Every figure stays far inside
its limit and the project's goals, and MCPB was kept for its supply-pin and
PSRR figures. The crossings were not run again with the holds.

The supply-pin figures at 100 MHz were not settled
---------------------------------------------------

The first supply-pin bench ran 20 periods at 100 MHz before its windows, as
the input-pin benches do. The model bench's own injection transient, which
must resolve a few microvolts, showed that this was short. The sine starts
at zero phase and leaves the 5 uH with a DC current that rings with the
6.8 nF at about 0.86 MHz and moves the pin's mean for about 0.5 us. The
offset extraction accepted the figures because its settling floor is 50 uV,
but at ss_hot the last two windows differed by 0.55 uV on a 0.91 uV figure.
The 100 MHz run now settles 60 periods, which gives 1.14 uV at ss_hot
(1.44 uV at tt) with the last windows within 0.006 uV, and the bench
refuses a figure whose last two windows differ by more than 0.1 uV or 10 %.
The review of the bench also found the largest supply-pin offset between the
three frequencies of the row, where the model peaks near 20 MHz and a review
run at 22.4 MHz gave 17 and 19 uV at ss_hot and ff_hot. The bench now also
runs 20 MHz and reports it beside the row.

The decap as 480 units would have slowed every simulation
----------------------------------------------------------

The decap's schematic held 480 units of 10 um by 5 um (ng 2), because the
kit's model adds about 35 Ohm of gate resistance to each instance. Magic
extracts one instance a finger, so that drawing would have put 960
transistors into every simulation of the amplifier. The leaf is drawn as 128
fingers of 37.5 um by 5 um in two rows, the same 24,000 um2 of gate, and the
schematic is one device with m=128. A finger wider than about 38 um would put
its middle more than 20 um from the guard ring (LU.b). Even so, the extracted
decap doubles the run time of the amplifier's benches: emi_100mhz at tt took
41.7 s with it and 19.5 s with its schematic (``signoff sim`` of both, the
rest of the amplifier drawn). The supply-pin figures at tt moved from 1.44 to
1.42 uV and from 112.5 to 111.9 mV at the pin when the schematic went from
480 to 128 units. Half as many fingers would halve that cost,
but the kit's gate resistance grows with the finger's width: in
``signoff sim`` of decap_impedance at tt with the schematic, 64 fingers of
75 um give 0.94 Ohm of ESR and 64 of 37.5 um by 10 um give 0.65 Ohm, against
0.37 Ohm for the 128 fingers (and 0.16 Ohm for 256 of 18.75 um). Longer
fingers also slow the channel that the model does not carry. The 128 fingers
stay, and ``make check`` keeps within its 20 minutes.

The decap's wiring had seven times the devices' resistance
-----------------------------------------------------------

The first drawing labelled VDD and VSS at the left ends of Metal4 bars
346 um long. Its own row ran on the capacitance-only extraction (0.35 Ohm
of ESR), and the review's extraction with wire resistance gave 2.64 Ohm and
3.29 Ohm at 800 MHz, over the row's 2.5 Ohm. The bars and 32 trunks are now
strapped on every metal up to TopMetal2, the ports sit at the middle of the
supply edge, and the leaf's configuration extracts wire resistance: 0.55 Ohm
and at most 1.96 Ohm at 800 MHz (ss_hot). What remains sits in each finger's
gate pad and poly. Stacked vias on the same metal made Magic write cuts that
broke V4.a and TV1.a, so the script alternates two sets of vias along each
strap.

Narrow fingers moved the sink current
-------------------------------------

The first bias_gen drawing split MN1, the MN2 units, MP7 and the mirrors into
two or four fingers where the schematic had one. LVS merges parallel fingers,
so it matched, but the extracted sink current differed from the schematic's
by up to 1.8 % (ff_hot, bias_gen_ref), and MP7 in 5 um fingers against MT's
and M7's 10 um fingers moved the tail ratio by about -1.2 %. MN1 and each
MN2 unit are now one 25 um finger, as the sinks are, MP7 one 10 um finger,
and the schematic gives ng as drawn for the rest. The extracted and
schematic sink currents now agree to five digits at every corner.

MT alone puts 33 fF on TAIL
---------------------------

The plan budgets 20 fF for TAIL's load outside the core, MT's drain and the
wire, and the amplifier's SPICE level carries 20 fF for the wire between the
leaves. The drawn MT, with its sources on the outer stripes, puts 32.5 to
37.0 fF on TAIL over the corners (tail_current bench, PB held to VDD at RF),
and its schematic device 33.1 to 37.0 fF, so the drawing adds nothing to
what the simulations already held. With TAIL on the outer stripes instead,
LVS still matches and TAIL carries 37.7 to 42.9 fF. stage1_load therefore
judges TAIL's capacitance (at most 38 fF), and that slip is a planted fault.

The output stage gives 25 dB, not 29
------------------------------------

The plan's gain budget gave the output stage about 29 dB from gm6 into the
10 kOhm load. The drawn stage2 gives 23.0 to 25.6 dB (stage2_gain bench),
and so does its schematic, because the output resistances of M6 and M7
nearly halve the load. The loop's DC gain is unchanged (74.4 dB at tt), so
the first stage carries more than its budgeted 46 dB. stage2's row holds the
stage to at least 21 dB, the 65 dB floor less the first stage's budget and
the followers' loss.

EN-low currents still fall after 500 us
---------------------------------------

With EN low, G1 and G2 keep charging through the followers in weak inversion
(G2 0.99, 1.035, 1.063 and 1.076 V at 12, 20, 40 and 59 us after EN falls),
and the supply current falls roughly as 1/t. The en_low bench therefore
reads its currents over the last 100 us of 500 us disabled and refuses a
figure whose two half-windows differ by more than 5 % or 1 nA. The figures
still fall by 1 to 11 % across that window, so they are upper bounds on the
DC leakage.

Three offset samples found their operating point only by a transient
--------------------------------------------------------------------

With every leaf drawn, the operating point of three of the offset bench's 30
mismatch samples (samples 2, 5 and 20 at tt, ``make check`` of commit
72853cd) failed gmin and source stepping, and ngspice found it by its
transient fallback, which signoff notes. Such a fallback can leave a
start-up circuit in a false state. The bench's live gate (both sinks, the
tail and OUT within 50 mV of INP) passed on all three, so their figures are
from a live amplifier, and the sigma of the 30 samples is 0.86 mV against
2.5 mV. The earlier sign-off run with the first drawing of bias_gen had no
such sample, and the same symptom on the macro's product netlist was later
traced to ngspice's stepping and not to a second state of bias_gen (see
"The offset samples that took the transient fallback show no second state").

The offset samples that took the transient fallback show no second state
------------------------------------------------------------------------

In the signoff sim of the offset bench at tt on the macro's product netlist
(``signoff sim signoff/ibastil.toml offset --corner tt -j 1``, sigma
0.744 mV), samples 9, 11 and 28 failed gmin and source stepping and took
ngspice's transient fallback. Their sample decks were rerun in plain ngspice
in ``build/trace_offset`` (not committed). The draw follows the seed and the
order of the instances, so every instance stayed in signoff's order.
Options, nodesets and the short that holds the start node were added after
the last instance, and only the supplies of the start-ups and, in one run,
the floating nets' resistors were changed in place. The copies reproduce the
fallback and the run's figures to every printed digit. Sample 1, whose
operating point came from dynamic gmin stepping, was run alongside as the
control.

Each of the four samples was then started from a supply ramp. VDD and the
bench's own supply rose from 0 to 3.3 V in 1 us and in 10 us with EN tied to
the bench supply, and both ramps were repeated with EN held at 3.3 V from the
start. Each start-up ran with Gear integration for 100 us past its ramp in
steps of at most 20 ns (about 5,200 points), and no node moved faster than
0.1 uV/us at its end. The four start-ups of a sample end within 5 nV of each
other and of the operating point that ngspice finds with itl1 raised to 1000
(by Newton in samples 9 and 11, by gmin stepping in 28 and 1), and the table
compares that point with the one signoff used.

======  ========  ======  ======  =====  ======  =====  =============  =======
Sample  Point     NS      pgate   start  PB      MN1    Sinks          VOS
                  (V)     (V)     (mV)   (V)     (uA)   (uA)           (mV)
======  ========  ======  ======  =====  ======  =====  =============  =======
9       Fallback  0.7031  2.2780  7.59   2.2861  10.09  80.98, 81.02   0.2588
9       Start-up  0.7031  2.2780  7.59   2.2861  10.09  80.98, 81.02   0.2565
11      Fallback  0.7034  2.2791  7.54   2.2749  10.09  80.82, 82.06   0.6317
11      Start-up  0.7034  2.2791  7.54   2.2749  10.09  80.82, 82.06   0.6293
28      Fallback  0.6984  2.2870  8.20   2.2801  9.66   76.45, 76.52   -0.1852
28      Start-up  0.6984  2.2870  8.20   2.2801  9.66   76.45, 76.52   -0.1833
1       Gmin      0.6977  2.2863  7.73   2.2787  9.62   76.67, 75.75   -0.0450
1       Start-up  0.6977  2.2863  7.73   2.2787  9.62   76.67, 75.75   -0.0450
======  ========  ======  ======  =====  ======  =====  =============  =======

In every start-up the injector (MNS4) peaks at 1.0 to 1.45 uA, and NS passes
0.69 V at 1.8 to 1.9 us with the 1 us ramp and at 8.1 to 8.2 us with the
10 us ramp. At the end the injector is off and start sits near 8 mV, where
the sense device (MNS2) sinks the pull-up's 0.23 uA. Operating points begun
from a nodeset of the dead state (NS at 0 V, pgate at VDD) or with start at
3 V also end in the live state in all four samples. Only with start held at
ground did one of them, sample 11, end near zero current (MN1 at 33 pA),
which is the self-biased loop's dead state that the start-up is there to
remove. For these draws bias_gen has one state, and it is the live one.

The fallback's point is that state. It is off by at most 11 uV on any node
(pgate), and its offset is off by +2.3, +2.4 and -1.9 uV. The fallback is a
10 us transient with ngspice's default trapezoidal rule, and INP and EN,
which sit behind 50 Ohm and 1 kOhm with time constants below 1 ns, far
shorter than its steps, ring from step to step, so that INP ends 3 uV off
CM. A fallback ten times as long (sample 9) ends in the same place, and with
``.option method=gear`` the fallback lands within 0.02 uV of the settled
offset. Converged operating points of one draw from different starts agree
within 0.03 uV, so the 2 uV is the fallback's own error. It is 0.3 % of the
sigma, and with the settled figures of the three samples the sigma of the 30
is 0.7438 mV in place of 0.7439 mV.

The stepping fails because of the path that ngspice takes from its zero
start, not because of the draws. The direct Newton needs 70 to over 1000
iterations in the 30 samples against ngspice's limit of 100 (itl1), so 28
samples go on to gmin stepping, and in three of them the stepping fails
too. The table shows how the operating point of samples 9, 11 and 28 was
found under other settings.

============================  ============================================
Change to the deck            How ngspice found the operating point
============================  ============================================
None, as signoff ran it       Fallback in all three
itl1 of 400                   Newton (9, 11), fallback (28)
itl1 of 1000                  Newton (9, 11), dynamic gmin (28)
gminsteps of 100              Fallback in all three, and in sample 1
srcsteps of 100               Fallback (9, 11), no operating point (28)
VDD at 3.299 V or 3.301 V     Gmin stepping in all three
start held at ground          Dynamic gmin in all three
Floating nets tied by 1 GOhm  Dynamic gmin (9), Newton (11), fallback (28)
Nodeset of the live bias      Newton in all three
============================  ============================================

A millivolt on the supply undoes the failure, and the control fails the
same way under another stepping setting. The start node, which only the
0.23 uA pull-up holds against the sense device, and the floating nets, which
signoff ties to ground by 1e15 Ohm, both carry almost no conductance, and
changing either one changes the path.

No change to bias_gen is needed. Nor does the offset bench need one, since
the fallback moves a figure by at most 2.4 uV. If you want the fallback's
figure exact, ``.option method=gear`` in the offset bench does it and
changes nothing else, because the bench runs no other transient. If you want
no fallback at all, a nodeset of the live bias in the offset bench (NS
0.70 V, pgate and PB 2.28 V, TAIL 1.79 V, G1 and G2 0.82 V, D1 0.95 V, D2
0.94 V, OUT 1.65 V, IBIAS and mirror_gate 0.72 V, res_top 73 mV, start 8 mV)
took all 30 samples to Newton or dynamic gmin stepping. The other 27 figures
stayed within 0.03 uV of the run's, and the three moved by their 2 uV to the
settled values. Such a nodeset steers every draw towards the live state, so
the start-up bench remains the check that the reference starts. The earlier
netlist's samples 2, 5 and 20 were not rerun, and no corner other than tt
was traced.

The EMI offset peaks near the crossover
---------------------------------------

The sweep of the band between the rows (``python3 crossings/sweep.py`` of
2026-12-25 on the macro's product netlist, Crossings, "EMI offset between
the rows") peaks at 10 MHz, with 5.43 mV at tt, 7.71 mV at ss_hot, 6.21 mV
at ss_cold and 2.35 mV at ff_hot. The plan expected the first stage to slew
there and the class-A output stage to rectify, because it pulls up with
M7's fixed current and pulls down far harder (Ibastil architecture, "The
band between the rows"). The point was traced with
``signoff sim crossings/crossings.toml emi_trace`` at tt and at ss_hot on
the same netlist, with the sweep's settings at 10 MHz
(``--at freq=10000000 --at ton=5e-07 --at points=200 --at settle_periods=14
--at window_periods=3``). Its deck is the sweep's run with a 0 V source on
the OUT pin and with copies of MP1, MP2, MT, M4, M6, M7 and Cc driven from
the labelled nets, because the product netlist is flat. It gives the
sweep's offsets to 0.1 uV. The figures are over the last averaging window,
three periods.

================================================  ===============  ===============
Figure at 10 MHz, 400 mV                          tt               ss_hot
================================================  ===============  ===============
OUT's amplitude over INP's                        0.575            0.481
OUT's lag behind INP                              82.6 deg         87.7 deg
Amplitude of INP - OUT                            436 mV           437 mV
Amplitude of G2 - G1                              350 mV           343 mV
MP1 and MP2 current, least to most                13.8 to 224 uA   29.1 to 194 uA
Tail current (MT)                                 221 uA           215 uA
First-stage output current (MP2 - M4), largest    173 uA           138 uA
Cc current, largest                               164 uA           133 uA
M7 current                                        376 uA           366 uA
M6 current, least to most                         0.01 to 970 uA   5.8 to 812 uA
Share of each period with M6 under 10 % of idle   39 %             25 %
OUT pin current, most sourced and most sunk       337 and 441 uA   258 and 329 uA
OUT's steepest rise and fall                      12.4, 19.7 V/us  9.3, 14.3 V/us
INP's steepest slope                              25.2 V/us        25.1 V/us
Shift of OUT's mean                               +5.43 mV         +7.71 mV
Shift of the mean of G2 - G1                      -4.08 mV         -5.28 mV
Shift of the mean of INP - G2 (MF2)               -1.42 mV         -1.85 mV
Shift of the mean of G1 - OUT (MF1)               +0.07 mV         -0.59 mV
Shift of D2's mean                                -139 mV          -76 mV
MP1's mean current less MP2's                     0.79 uA          0.29 uA
Pair transconductance, idle and mean              648 and 488 uS   514 and 432 uS
Pair's rectified current at no DC split           2.78 uA          2.57 uA
================================================  ===============  ===============

At 10 MHz the loop has little gain left, so OUT follows only about half of
the interferer and lags it by nearly 90 degrees, and the pair's gates take
a differential swing of about 350 mV. Each pair device swings between 6 and
101 % of the tail current at tt, but the pair is never fully steered, and
the first stage does not slew. Its output current peaks at 78 % of the tail
at tt and at 64 % at ss_hot. The output stage does reach its class-A limit.
M6 is cut off for 39 % of each period at tt, the OUT pin sources at most
337 uA of M7's 376 uA, and OUT rises at 12.4 V/us while it falls at
19.7 V/us. So that M6 keeps its mean current while it is cut off for part
of the period, D2's mean falls by 139 mV.

That asymmetry is not what shifts OUT's mean. Of the 5.43 mV at tt,
4.08 mV stands between the pair's gates and 1.42 mV across MF2, whose Vgs
falls while it carries the interferer's current. The pair rectifies under
its swing. With the copies' transconductance for a DC split,
2 gm1 gm2 / (gm1 + gm2) averaged over the window, MP1 would carry 2.78 uA
more mean current than MP2 with no DC split between the gates, an estimate
to first order in the split. The first stage lets their means differ only
by what the mirror loses (0.79 uA, as D2's mean falls and D1's hardly
moves), and the loop takes out the rest with the DC split. Without the
mirror's loss the split would be 5.7 mV, so at tt the output stage's
rectification lowers the offset rather than raising it. At ss_hot the
balance is the same, with a smaller loss in the mirror (0.29 uA, 0.7 mV of
split) and a pair transconductance that falls less under the swing.

What makes the pair rectify was not traced further. Its gates swing
unequally about TAIL (G2 carries INP, and G1 a smaller, lagging copy of
OUT), and how much of the 2.78 uA comes from that, from TAIL's own motion
through CT and CX, and from the drains' modulation of MP1 and MP2 was not
separated. Nor were the step at tt from 0.20 mV at 5 MHz to 2.97 mV at
7 MHz, the frequencies between the swept ones, or the way the peak scales
with amplitude, since every run was at 400 mV.

The peak stays 6.5 times below the specification's 50 mV at the sweep's
worst point, so the macro needs no change for it. It is the band that the
RF filter option has to cut. A filter corner near 8 MHz passes about 0.6 of
a 10 MHz interferer, and whether that brings the peak under the variant's
1 mV goal depends on the scaling with amplitude that was not run, so the
filter's corner is to be chosen from a sweep of the band on the variant.

Every leaf drew the same device cell names
------------------------------------------

Magic names the kit's device cells that a script places (each transistor,
MIM and resistor) from the same sequence in every run, so the five leaves all
held cells of the same names with different contents. The first macro, which
reads all five into one session, could hold only one cell of each name.
``finish_cell`` in
``layout/common.tcl`` now prefixes each child of a leaf with the leaf's name
before the leaf is written. The leaves' own configurations still pass DRC and
LVS on the renamed cells.

The resistors lost their EXTBlock when the macro read the leaves' .mag files
-------------------------------------------------------------------------------

Read from the leaves' Magic files, bias_gen's and stage2's rppd bodies came
out of the macro's GDS without EXTBlock, because Magic keeps that layer only as
a mask hint that its own cell files do not carry. The macro now reads each leaf's GDS as a
read-only cell (``gds readonly true``), which is written back exactly as it
was read and signed off.

A fixed outline from Magic was 200 times too large
--------------------------------------------------

The first macro script set FIXED_BBOX for the LEF outline from coordinates
taken before the leaves' GDS was read. Reading GDS rescales Magic's internal
units, so the property gave an outline 200 times the macro. The script now
takes the outline from the cell's own extent: the decap, the pins, the straps
and the routing obstructions reach every edge.

G2 was shorted to VSS through the decap's trunk
-----------------------------------------------

The decap was first placed so that its VSS trunk lay level with the core's
metal bar at y 24.1 to 25.5 um, taken for CG's VSS bar. That bar is G2's, so
G2 and VSS came out of the macro's extraction as one net. The core's CG VSS bar is at
26.7 to 28.1 um, and the decap now sits with its trunk level with it
(``vss_bar`` 27.4 in ``layout/ibastil.tcl``).

TopVia1 broke TV1.d in the via stacks
-------------------------------------

Magic encloses a TopVia1 in TopMetal1 by less than TV1.d asks when the via fills
a box, and overlapping vias of two levels merge into a stacked type whose cuts
break the via rules. The ``stack`` proc now places the vias of neighbouring
levels in opposite halves of the box and keeps TopVia1 0.35 um inside its
half. The macro passes the kit's DRC with no error.

The product netlist could not be written from its own configuration
--------------------------------------------------------------------

``signoff extract signoff/ibastil_macro.toml ibastil`` refused to run while
the configuration named the product netlist as the cell's extracted netlist
and that file did not exist yet. The Makefile's rule sets the variable
``product`` empty for the extraction (``-D product=``), and
``spice/product.py`` then writes the product netlist from Magic's extraction.

The planted decap fault raised TAIL's wire over its budget
----------------------------------------------------------

The first drawing of ``decap_on_pb`` joined the decap's bar to PB through
TopMetal2 along the core's top edge and up the PB riser beside stage1_load.
Its extraction put 6.15 fF of wire on TAIL between the leaves (TAIL to PB
8.78 fF, 3.46 fF in the macro), over the 5 fF budget, so ``make product``
refused the fault's netlist and the fault could not reach its row. The fault's
TopMetal2 now runs 2.1 um above the core's top edge, which gives 3.83 fF
(``make product`` on a patched copy).

The decap's 128 fingers doubled the time of every amplifier run
---------------------------------------------------------------

In the macro's extraction the decap is 128 transistors, and every bench of
the amplifier spent about half its time on them. ``spice/product.py`` now
writes identical MOS capacitors in parallel (drain, source and bulk on one
net, with the same nets, model and geometry) as one device with m, which is
exact. The extraction's 447 devices become 291, the decap's 125 identical
fingers one of them. ``signoff sim`` of supply_pin at tt, one thread, took
252 s before and 143 s after, and gave the same figures (offset 1.371 and
1.37 uV at 100 MHz, pin amplitude 108.94 mV, resonance 6.607 MHz, 5.895 uV at
20 MHz). ``tests/test_product_merge.py`` checks that every merged device had
the same nets and geometry. Transistors that carry current are never merged,
because each one draws its own mismatch.

The model underestimates the band near the crossover
----------------------------------------------------

In the datasheet's run (``make datasheet-curves`` of 2026-12-25 on the
design of commit b8e0c92) the transistor sweep between the rows lies 4.5 to
8 dB above the model from 7 to 50 MHz at tt, where the model's own test puts
400 mV inside its square-law range, and 2.6 to 6 dB above it at ss_hot. At
10 MHz and tt the sweep gives 5.43 mV against 2.18 mV from the model. The
test averages each device's current over a period of its drive at the
phasors of the AC run, and both those phasors and the transfers from a
device's current to OUT are those of the small-signal loop. They no longer
hold once the output stage leaves class A, which it does there (M6 is cut
off for 39 % of each period at 10 MHz and tt, in the trace of the entry
above). That cause was not traced further. The model is kept as it is,
because it is a small-signal model and agrees within 1 dB from 300 MHz up
and within 3.2 dB at the rows' frequencies, apart from two points where the
figure is near zero (ss_cold at 100 MHz and ff_hot at 3 MHz).
The datasheet draws the sweep's points beside it and tells you to read the
points from 7 to 50 MHz.

The first LEF left Metal3 open under the input plates
-----------------------------------------------------

The review of the macro found that ``lef write -hide`` obstructs each layer
only over the extent of that layer's own shapes, which left a 4.4 um band of
Metal3 routable along the bottom edge, under the CB plates on INP and INN,
and that the pins carried no direction or use. The top cell now unlocks the
kit's obstruction types and paints them at two opposite corners, so every
routing layer from Metal1 to TopMetal2 is obstructed over the whole outline
apart from the pins, and each port is given its class and use. The same
review found the decap's ThickGateOx 20 nm below the outline, because Magic
makes that layer only on GDS output, and the outline now starts 20 nm lower.
The GDS extent and the LEF's outline are the same (klayout, after
``make layout``).

OUT first left from the side next to the inputs
-----------------------------------------------

OUT was first taken to the right edge, beside the bottom edge that carries
INP and INN, so that a follower's wire from OUT to INN had to pass INP's.
OUT now runs up the right channel on Metal4 to the top edge. Its extraction
gained 4.8 fF to VSS and 0.5 fF to VDD, and it still has no capacitance to
INP, INN, G1, G2 or TAIL (``make product``).
