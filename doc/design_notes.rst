Design notes
============

Each entry is a failure met while the first cut was designed, with its cause
and the fix that was taken. Every figure is from a simulation of the schematic
at typical (tt, 3.3 V, 27 C), and each entry names the run.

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
