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

Every figure below is from ``make crossings`` of 2026-12-24 on the tree of
the commit that drew the core, with the extracted emi_core (capacitance only)
and the other cells as schematics. All 42 runs gave a figure and every row is
met at every crossing. The least margin at the trough is the headroom bench
with INP at VDD/2 - 0.45 V. The trough margin of the 3 MHz run is the least
Vds - Vdsat of MS1, MS2, MP1 and MP2 while the interferer runs.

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
     - 0.275
     - 0.365
   * - Start-up, 1 us ramp (us)
     - 1.144
     - 0.574
     - 0.731
     - 0.691
     - 0.768
     - 0.914
   * - DC gain (dB)
     - 70.821
     - 76.658
     - 75.009
     - 75.7
     - 74.975
     - 72.493
   * - GBW (MHz)
     - 7.6912
     - 13.092
     - 12.43
     - 12.413
     - 11.55
     - 7.7227
   * - Phase margin (deg)
     - 71.214
     - 91.177
     - 85.535
     - 86.178
     - 78.7
     - 85.21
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
     - 1.0622
     - 0.6704
     - 0.6449
     - 0.7009
     - 0.6924
     - 1.0602
   * - Trough margin, 3 MHz run (mV)
     - 96.6
     - 362.8
     - 79.3
     - 230.3
     - 111.6
     - 352.4
   * - EMI 100 MHz (mV)
     - 9.2943
     - 12.976
     - 12.918
     - 14.013
     - 13.554
     - 9.0209

The least margin at the trough is 57 mV at sf_cold (MP2), and the largest
100 MHz offset is 14.0 mV at fs_cold, against the 50 mV of the specification.

A failure met at the crossings
------------------------------

The first ``make crossings`` run, on the schematic with the mirror at
100 um / 8 um, missed the headroom row at sf_cold with INP at the trough:
MP1's margin was -4.2 mV. The mirror was widened to 140 um / 8 um, which
lowers D1 by about 25 mV, and the same run then gave 57 mV. The worst noise
rose from 19.35 to 19.68 nV/rtHz on the schematic. The design notes carry the
noise budget.

EMI offset over mismatch
------------------------

From ``make emi-mismatch`` of 2026-12-24 (tt, extracted core, 10 fixed-seed
samples, the same tree as above). The offset is the shift of OUT's mean, so the
amplifier's own DC offset does not enter it.

======  ===========================  ===========================
Sample  emi_100mhz offset (mV)       emi_800mhz offset (mV)
======  ===========================  ===========================
1       11.60                        9.61
2       11.45                        9.53
3       11.71                        9.69
4       11.60                        9.64
5       11.75                        9.72
6       11.52                        9.55
7       11.74                        9.72
8       11.74                        9.71
9       11.20                        9.35
10      11.91                        9.84
Worst   11.91                        9.84
======  ===========================  ===========================

Without mismatch the same benches give 11.65 and 9.65 mV, so mismatch moves
the EMI offset by less than 0.5 mV.

CW sensitivity
--------------

CW, the pair wells' junction to the substrate, is an estimate, because neither
the kit's MOS models nor Magic's extraction carry it. It is computed in
``spice/ibastil.spice`` from the drawn wells (1200 um2 and 348 um, printed by
``make layout``). From ``make cw-sensitivity`` of 2026-12-24 (tt, extracted
core, the same tree as above):

==========  ======================  ======================
CW          emi_100mhz (mV)         emi_800mhz (mV)
==========  ======================  ======================
124 fF      8.52                    6.60
248 fF      11.65                   9.65
496 fF      17.54                   15.07
==========  ======================  ======================

The offset grows with CW because the tail then follows the gates less, so
the pair converts more of the common-mode swing. Even at twice the estimate
it stays far below the limit.
