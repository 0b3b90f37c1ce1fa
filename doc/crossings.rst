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
``make noise-budget``      the input noise by device at ss_hot (schematic)
=========================  ====================================================

The runs recorded here are of the design of commit 72853cd (the same
circuits and layouts as commit 7b9cbdf, which changed only the picture
renderer), with every leaf of the amplifier drawn and extracted: the core with CX at six units, CG and
the pair wells of CW 159 fF, the tail source, the output stage, the bias
generator with its PB and NS holds, and the decap. The EMI benches start
from the operating point.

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

Slow NMOS with fast PMOS in the cold (sf_cold) is the tightest case for MP1
and the sinks at the common-mode trough, because the NMOS thresholds raise the
followers' Vgs and the mirror's Vgs together. Slow cold transistors with
low-ohmic resistors (ss_cold_bcs) raise the beta-multiplier's sinks, which
scale as one over R squared.

Results on the drawn leaves
---------------------------

Every figure below is from ``make crossings`` of 2026-12-24 on the design of
commit 72853cd, with every leaf extracted from its drawn layout (capacitance
only) and the wires between the leaves as the estimates of
``spice/ibastil.spice``. The run took 393 s. All 42 runs gave a figure and
every row is met at every crossing. The least margin at the trough is the
headroom bench with INP at VDD/2 - 0.45 V. The trough margin of the 3 MHz
run is the least Vds - Vdsat of MS1, MS2, MP1 and MP2 while the interferer
runs.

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
     - 0.743
     - 1.251
     - 1.434
     - 1.442
     - 1.545
     - 0.503
   * - DC gain (dB)
     - 70.822
     - 76.662
     - 75.01
     - 75.702
     - 74.976
     - 72.496
   * - GBW (MHz)
     - 7.4577
     - 12.222
     - 11.788
     - 11.773
     - 11.102
     - 7.4008
   * - Phase margin (deg)
     - 70.884
     - 90.844
     - 84.934
     - 85.554
     - 78.117
     - 84.516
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
     - 0.1861
     - 0.2219
     - 0.2359
     - 0.1499
     - 0.1135
     - 0.3056
   * - Trough margin, 3 MHz run (mV)
     - 91.8
     - 359.7
     - 76.2
     - 227.2
     - 108.6
     - 347.5
   * - EMI 100 MHz (mV)
     - 0.2718
     - 0.962
     - 0.6216
     - 1.1322
     - 0.801
     - 0.0066

The least margin at the trough is 57 mV at sf_cold (MP2), the same as with
the leaves as schematics, and the largest 100 MHz offset is 1.13 mV at
fs_cold, against the 50 mV of the specification. Against the run before the
leaves were drawn, the start-up times moved from 0.54 to 1.14 us to 0.50 to
1.55 us and the EMI figures by at most 0.22 mV, while the gain, the phase
margins and the headroom moved by less than 1 %.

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

From ``make emi-mismatch`` of 2026-12-24 (tt, every leaf extracted, 10
fixed-seed samples, the same design as the crossings above, 305 s). The
offset is the shift of OUT's mean, so the amplifier's own DC offset does not
enter it.

======  ===========================  ===========================
Sample  emi_100mhz offset (mV)       emi_800mhz offset (mV)
======  ===========================  ===========================
1       0.40                         0.45
2       0.69                         0.57
3       0.68                         0.58
4       0.58                         0.53
5       0.63                         0.56
6       0.62                         0.54
7       0.50                         0.49
8       0.82                         0.64
9       0.56                         0.52
10      0.58                         0.53
Worst   0.82                         0.64
======  ===========================  ===========================

Without mismatch the same benches give 0.61 and 0.54 mV, so mismatch moves
the EMI offset by 0.21 mV at most.

CW sensitivity
--------------

CW, the pair wells' junction to the substrate, is an estimate, because neither
the kit's MOS models nor Magic's extraction carry it. It is computed in
``spice/ibastil.spice`` from the three drawn wells on TAIL (881 um2 and
206 um, printed by ``make layout``) as 159 fF. From ``make cw-sensitivity``
of 2026-12-24 (tt, every leaf extracted, the same design as the crossings
above, 126 s):

==========  ======================  ======================
CW          emi_100mhz (mV)         emi_800mhz (mV)
==========  ======================  ======================
79.5 fF     0.45                    0.10
159 fF      0.61                    0.54
318 fF      2.66                    1.77
==========  ======================  ======================

CX was sized for the least worst case over this range, not for a null at
the estimate. The offset keeps the nominal sign at twice CW (-2.66 mV at
100 MHz) and changes sign at half (+0.45 mV). The model's equations give
2.65 mV as the worst over the four corners and this range (Design notes).
At twice the estimate the offset stays below the project's goal of 5 mV.
