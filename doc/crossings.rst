Crossings
=========

The four sign-off corners hold every row, but the specification's ranges of
supply, temperature and process also allow corners that mix them. This page
records the runs at those crossings, a mismatch run of the EMI offset and the
sensitivity of the EMI offset to CW. None of them runs in CI.

You repeat them with the make targets below. Each runs ``signoff sim`` on
``crossings/crossings.toml``, which includes ``signoff/ibastil.toml`` and adds
the crossing corners, and writes one log a run into ``build/crossings/``.

=========================  ====================================================
Target                     Runs
=========================  ====================================================
``make crossings``         follower, startup, loopgain, headroom (also with INP
                           at VDD/2 - 0.45 V), emi_3mhz and emi_100mhz at each
                           crossing
``make emi-mismatch``      emi_100mhz and emi_800mhz at tt over 10 fixed-seed
                           mismatch samples
``make cw-sensitivity``    emi_100mhz and emi_800mhz at tt with CW halved,
                           nominal and doubled
``make emi-sweep``         the EMI offset at 400 mV between the rows (section
                           EMI offset between the rows)
``make noise-budget``      the input noise by device at ss_hot (schematic)
=========================  ====================================================

The runs recorded here are of the macro of the design of commit 04b9cec, apart
from the sweep between the rows, which was run on the design of commit
b8e0c92, whose product netlist is the same file byte for byte. Each is
simulated as its product netlist: Magic's extraction of the drawn top cell
with every leaf (the core with CX at six units and CG, the tail source, the
output stage, the bias generator with its PB and NS holds, and the decap),
with the pair wells of CW 158.8 fF added on TAIL. The EMI benches start from
the operating point.

The live gates of the benches know the sink current of the four sign-off
corners only. At a crossing they accept any sink current from 40 to 160 uA,
which covers every live corner and rejects a reference stuck at leakage.

Corners
-------

============  =======  =======  ======  =========
Crossing      Process  Supply   Temp    Passives
============  =======  =======  ======  =========
ff_hot_low    ff       3.0 V    125 C   bcs
ss_cold_high  ss       3.6 V    -40 C   wcs
sf_cold       sf       3.0 V    -40 C   typical
fs_cold       fs       3.0 V    -40 C   typical
ss_cold_bcs   ss       3.0 V    -40 C   bcs
ff_hot_wcs    ff       3.6 V    125 C   wcs
============  =======  =======  ======  =========

Slow NMOS with fast PMOS in the cold (sf_cold) is the tightest of these
crossings for MP1 and the sinks at the common-mode trough, because the NMOS
thresholds raise the followers' Vgs and the mirror's Vgs together. Slow cold
transistors with low-ohmic resistors (ss_cold_bcs) raise the beta-multiplier's
sinks, which scale as one over R squared.

Results on the macro
--------------------

Every figure below is from ``make crossings`` of 2026-12-25 on the macro's
product netlist of the design of commit 04b9cec. The run took 323 s. All 42
runs gave a figure and every row is met at every crossing. The least margin
at the trough is the headroom bench with INP at VDD/2 - 0.45 V. The trough
margin of the 3 MHz run is the least Vds - Vdsat of MS1, MS2, MP1 and MP2
while the interferer runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ss_cold_high
     - sf_cold
     - fs_cold
     - ss_cold_bcs
     - ff_hot_wcs
   * - Follower error (mV)
     - 0.344
     - 0.313
     - 0.289
     - 0.285
     - 0.277
     - 0.367
   * - Start-up, 1 us ramp (us)
     - 0.742
     - 1.229
     - 1.433
     - 1.448
     - 1.53
     - 0.51
   * - DC gain (dB)
     - 70.822
     - 76.662
     - 75.01
     - 75.702
     - 74.976
     - 72.496
   * - GBW (MHz)
     - 7.4556
     - 12.214
     - 11.782
     - 11.766
     - 11.097
     - 7.3981
   * - Phase margin (deg)
     - 70.936
     - 90.924
     - 85.006
     - 85.625
     - 78.182
     - 84.567
   * - Least margin (mV)
     - 475.66
     - 703.81
     - 420.17
     - 562.19
     - 451
     - 509.16
   * - Least margin at trough (mV)
     - 88.43
     - 338.5
     - 56.778
     - 198.4
     - 88.954
     - 343.37
   * - EMI 3 MHz (mV)
     - 0.2072
     - 0.2366
     - 0.2503
     - 0.1644
     - 0.1276
     - 0.3276
   * - Trough margin, 3 MHz run (mV)
     - 91.8
     - 359.7
     - 76.2
     - 227.2
     - 108.6
     - 347.5
   * - EMI 100 MHz (mV)
     - 0.5015
     - 0.6985
     - 0.3287
     - 0.8486
     - 0.4999
     - 0.2074

The least margin at the trough is 57 mV at sf_cold (MP2) of the six crossings
run. The trough fails at slow NMOS, fast PMOS, 3.0 V, 125 C, which is not
among them. The 57 mV is the same as on the leaves, and the largest 100 MHz
offset is 0.85 mV at fs_cold, against the 50 mV of the specification. Against
the run on the leaves with estimated wires (``make crossings`` of 2026-12-24
on commit 72853cd), the 100 MHz offsets moved by -0.30 to +0.23 mV, the 3 MHz
offsets by at most 0.02 mV, and the start-up times, gains, phase margins and
headroom by less than 2 %.

Failures met at the crossings
-----------------------------

The first ``make crossings`` run, on the schematic with the mirror at
100 um / 8 um, missed the headroom row at sf_cold with INP at the trough.
MP1's margin was -4.2 mV. The mirror was widened to 140 um / 8 um, which
lowers D1 by about 25 mV, and the same run then gave 57 mV. The worst noise
rose from 19.35 to 19.68 nV/rtHz on the schematic.

Later runs on the extracted core stopped the startup bench with the 1 ms ramp
at fs_cold and then at ss_cold_bcs, with a timestep too small at the bench's
EN node. The rig's EN pin got a pad capacitance of 1 pF and the bench a step
of at most a 20000th of the ramp, and every crossing then settles. The design
notes give both failures with their fixes.

EMI offset over mismatch
------------------------

From ``make emi-mismatch`` of 2026-12-25 (tt, the macro's product netlist,
10 fixed-seed samples, the same design as the crossings above, 210 s). The
offset is the shift of OUT's mean, so the amplifier's own DC offset does not
enter it.

======  ===========================  ===========================
Sample  emi_100mhz offset (mV)       emi_800mhz offset (mV)
======  ===========================  ===========================
1       0.35                         0.39
2       0.43                         0.42
3       0.34                         0.38
4       0.37                         0.39
5       0.33                         0.38
6       0.20                         0.32
7       0.29                         0.35
8       0.53                         0.47
9       0.21                         0.32
10      0.36                         0.39
Worst   0.53                         0.47
======  ===========================  ===========================

Without mismatch the same benches give 0.36 and 0.39 mV, so mismatch moves
the EMI offset by 0.17 mV at most.

CW sensitivity
--------------

CW, the pair wells' junction to the substrate, is an estimate, because neither
the kit's MOS models nor Magic's extraction carry it. ``spice/product.py``
computes it from the three drawn wells on TAIL (881 um2 and 206 um, printed
by ``make layout``) as 158.8 fF and adds it to the product netlist. For this
record it writes a product netlist with CW halved and one with CW doubled,
and ``make cw-sensitivity`` of 2026-12-25 runs the benches on each (tt, the
same design as the crossings above, 89 s):

==========  ======================  ======================
CW          emi_100mhz (mV)         emi_800mhz (mV)
==========  ======================  ======================
79.4 fF     0.70                    0.26
158.8 fF    0.36                    0.39
317.7 fF    2.42                    1.62
==========  ======================  ======================

CX was sized for the least worst case over this range, not for a null at
the estimate. The offset keeps the nominal sign at twice CW (-2.42 mV at
100 MHz) and changes sign at half (+0.70 mV). The model's equations on the
macro give 2.48 mV as the worst over the four corners and this range
(README, the re-solve of CX and CG). At twice the estimate the offset stays
below the project's goal of 5 mV.

EMI offset between the rows
---------------------------

The specification's EMI rows sit at 3, 100 and 800 MHz. Between them, near
the loop's crossover, OUT follows only part of the interferer and the model
leaves its square-law range, so the offset in that band is taken from
transistor runs. ``make emi-sweep`` runs ``crossings/sweep.py``, which runs
the bench ``emi_sweep`` of ``crossings/crossings.toml``. Its deck uses the
rows' follower rig, run section and offset script, and ``signoff sim`` sets
its frequency, start time, points per period and period counts with
``--at``. The sweep runs 5, 7, 10, 15, 20, 30 and 50 MHz, 300 MHz and 1 GHz
at tt and ss_hot, and then the frequency of the largest offset among those
runs at ff_hot and ss_cold. Three runs go at a time, each on one ngspice
thread in its own folder under ``build/signoff/sweep/``. The sweep prints
the offset and the interferer's amplitude at INP by frequency and corner,
and writes both to ``build/crossings/emi_sweep.csv``, which the datasheet's
curve of EMI offset against frequency reads.

Each run keeps the fixed time step of the rows and takes its spans from
them, rounded up to whole periods:

=============  ==========  =============================  ===========================
Frequency      Points per  Settling after the interferer  Each averaging window
               period      starts
=============  ==========  =============================  ===========================
5 to 50 MHz    200         as the 3 MHz row, 1.33 us      3 periods, at least 0.1 us
300 MHz        100         as the 800 MHz row, 0.4 us     as the 100 MHz row, 0.1 us
1 GHz          40          as the 800 MHz row, 0.4 us     as the 800 MHz row, 0.05 us
=============  ==========  =============================  ===========================

Before the interferer starts, a run spends 0.2 us at the operating point
(0.05 us at 1 GHz) and then the window before the interferer. The offset
script is the rows' own, so a run gives a figure only when the amplifier is
alive, the sinks and the supply current are in range, the generator's
amplitude is right and OUT's mean agrees across the last two windows within
10 % or 50 uV. The sweep also refuses a run whose length in time points is
not the one it asked for, or whose netlist is not the product netlist as it
stood when the sweep started, and it exits non-zero if any run failed or
gave no figure.

The figures below are from one run of the target's recipe,
``python3 crossings/sweep.py``, on 2026-12-25, on the macro's product netlist
of the design of commit b8e0c92 (``build/product/ibastil.spice``). All 20
runs gave a figure, and the sweep took 378 s. The offset is the magnitude of
the shift of OUT's mean. OUT's mean rises at every point except tt at 300 MHz
and 1 GHz, where it falls.

.. list-table::
   :header-rows: 1

   * - Frequency
     - tt (mV)
     - ss_hot (mV)
     - ff_hot (mV)
     - ss_cold (mV)
     - At INP, tt (mV)
     - At INP, ss_hot (mV)
   * - 5 MHz
     - 0.200
     - 2.904
     - not run
     - not run
     - 400.1
     - 400.2
   * - 7 MHz
     - 2.969
     - 6.002
     - not run
     - not run
     - 400.3
     - 400.3
   * - 10 MHz
     - 5.429
     - 7.715
     - 2.349
     - 6.212
     - 400.4
     - 400.3
   * - 15 MHz
     - 4.785
     - 7.375
     - not run
     - not run
     - 400.5
     - 400.1
   * - 20 MHz
     - 3.943
     - 6.404
     - not run
     - not run
     - 400.4
     - 399.9
   * - 30 MHz
     - 2.497
     - 4.704
     - not run
     - not run
     - 400.2
     - 399.4
   * - 50 MHz
     - 0.762
     - 2.982
     - not run
     - not run
     - 399.5
     - 398.5
   * - 300 MHz
     - 0.573
     - 1.308
     - not run
     - not run
     - 380.5
     - 378.0
   * - 1 GHz
     - 0.319
     - 0.611
     - not run
     - not run
     - 275.8
     - 266.9

The worst point is 10 MHz at ss_hot with 7.72 mV, within the
specification's 50 mV. At tt the offset rises from 0.20 mV at 5 MHz to
2.97 mV at 7 MHz and peaks at 10 MHz, as ss_hot does. At 300 MHz and 1 GHz
the input capacitance lowers the amplitude that reaches INP. The design
notes trace the peak ("The EMI offset peaks near the crossover").
