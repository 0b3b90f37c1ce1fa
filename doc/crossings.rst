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

The runs recorded here are of the drawn core with CX at six units, CG and
the pair wells of CW 159 fF, on the design of commit ae51076. The core's
layout script was changed once after these runs, to place every MIM unit
through one procedure; the GDS it draws was compared by XOR with the one
before and is the same. The supply decoupling (decap) and the PB and NS
holds in bias_gen came later (commit 94c830d), and none of these runs was
repeated with them. In the sign-off run they moved the worst EMI offset at
3 MHz from 0.62 to 0.99 mV (ss_hot), so the crossings' EMI figures may sit a
little low for the present design. The EMI benches start from the operating
point.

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

Results on the extracted core
-----------------------------

Every figure below is from ``make crossings`` of 2026-12-24, with the
extracted emi_core (capacitance only) and the other cells as schematics. All
42 runs gave a figure and every row is met at every crossing. Four runs at
ss_cold_bcs (headroom, headroom at the trough, emi_3mhz and emi_100mhz) found
no GDS in the first run, because the core was redrawn for its picture while
they started, and were run again with the same commands, which the table
gives. The least margin at the trough is the headroom bench with INP at
VDD/2 - 0.45 V. The trough margin of the 3 MHz run is the least Vds - Vdsat
of MS1, MS2, MP1 and MP2 while the interferer runs.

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
     - 0.342
     - 0.312
     - 0.288
     - 0.283
     - 0.276
     - 0.365
   * - Start-up, 1 us ramp (us)
     - 1.137
     - 0.535
     - 0.731
     - 0.692
     - 0.769
     - 0.937
   * - DC gain (dB)
     - 70.821
     - 76.658
     - 75.009
     - 75.7
     - 74.975
     - 72.493
   * - GBW (MHz)
     - 7.4682
     - 12.126
     - 11.73
     - 11.714
     - 11.08
     - 7.3776
   * - Phase margin (deg)
     - 70.625
     - 91.254
     - 85.102
     - 85.719
     - 78.076
     - 84.457
   * - Least margin (mV)
     - 475.73
     - 703.94
     - 420.27
     - 562.2
     - 451.09
     - 509.08
   * - Least margin at trough (mV)
     - 88.499
     - 338.62
     - 56.851
     - 198.41
     - 89.019
     - 343.46
   * - EMI 3 MHz (mV)
     - 0.2638
     - 0.0403
     - 0.0509
     - 0.121
     - 0.1473
     - 0.1457
   * - Trough margin, 3 MHz run (mV)
     - 94
     - 361.8
     - 78.3
     - 229.3
     - 110.5
     - 349.9
   * - EMI 100 MHz (mV)
     - 0.1882
     - 1.1779
     - 0.7912
     - 1.3461
     - 0.9701
     - 0.113

The least margin at the trough is 57 mV at sf_cold (MP2), as before CX and
CG, which add nothing at DC. The largest 100 MHz offset is 1.35 mV at fs_cold
(12.1 mV before CX), against the 50 mV of the specification.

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

From ``make emi-mismatch`` of 2026-12-24 (tt, extracted core, 10 fixed-seed
samples, the same design as the crossings above). The offset is the shift of
OUT's mean, so the amplifier's own DC offset does not enter it.

======  ===========================  ===========================
Sample  emi_100mhz offset (mV)       emi_800mhz offset (mV)
======  ===========================  ===========================
1       0.88                         0.63
2       0.69                         0.55
3       0.75                         0.58
4       0.74                         0.57
5       0.79                         0.58
6       0.97                         0.66
7       0.76                         0.58
8       0.85                         0.61
9       0.75                         0.58
10      0.81                         0.59
Worst   0.97                         0.66
======  ===========================  ===========================

Without mismatch the same benches give 0.77 and 0.58 mV, so mismatch moves
the EMI offset by 0.21 mV at most.

CW sensitivity
--------------

CW, the pair wells' junction to the substrate, is an estimate, because neither
the kit's MOS models nor Magic's extraction carry it. It is computed in
``spice/ibastil.spice`` from the three drawn wells on TAIL (881 um2 and
206 um, printed by ``make layout``) as 159 fF. From ``make cw-sensitivity``
of 2026-12-24 (tt, extracted core, the same design as the crossings above):

==========  ======================  ======================
CW          emi_100mhz (mV)         emi_800mhz (mV)
==========  ======================  ======================
79.5 fF     0.28                    0.07
159 fF      0.77                    0.58
318 fF      2.81                    1.80
==========  ======================  ======================

CX was sized for the least worst case over this range, not for a null at
the estimate. The offset keeps the nominal sign at twice CW (-2.81 mV at
100 MHz) and changes sign at half (+0.28 mV). The model's equations give
2.65 mV as the worst over the four corners and this range (Design notes).
At twice the estimate the offset stays below the project's goal of 5 mV.
