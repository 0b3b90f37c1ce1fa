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

The EMI benches in the runs recorded here still started from a supply ramp
and waited 4 us before the interferer. They now start from the operating
point (Design notes, "EMI benches spent their time starting up"), which gave
the same offsets at tt to 0.01 mV. The records also predate the capacitors
from the input pins to TAIL (CX) and the tighter pair wells (CW 159 fF), so
they describe the earlier core and are to be run again.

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
extracted emi_core (capacitance only) and the other cells as schematics, on
the tree in which the rig's EN pin has its pad capacitance. The startup runs
were repeated with ``make crossings`` (``--only startup``) after the bench's
step was lowered, and their figures are from that run. All 42 runs gave a
figure and every row is met at every crossing. The least margin at the trough is the headroom bench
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
     - 1.142
     - 0.575
     - 0.73
     - 0.7
     - 0.769
     - 0.913
   * - DC gain (dB)
     - 70.821
     - 76.658
     - 75.009
     - 75.7
     - 74.975
     - 72.493
   * - GBW (MHz)
     - 7.6933
     - 13.098
     - 12.435
     - 12.418
     - 11.554
     - 7.7248
   * - Phase margin (deg)
     - 71.328
     - 91.338
     - 85.683
     - 86.327
     - 78.838
     - 85.327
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
     - 0.9948
     - 0.6222
     - 0.5978
     - 0.6534
     - 0.6464
     - 0.9905
   * - Trough margin, 3 MHz run (mV)
     - 96.6
     - 362.8
     - 79.3
     - 230.3
     - 111.6
     - 352.4
   * - EMI 100 MHz (mV)
     - 7.8871
     - 11.118
     - 10.957
     - 12.102
     - 11.651
     - 7.6693

The least margin at the trough is 57 mV at sf_cold (MP2), and the largest
100 MHz offset is 12.1 mV at fs_cold, against the 50 mV of the specification.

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
samples, the same tree as the crossings above). The offset is the shift of
OUT's mean, so the amplifier's own DC offset does not enter it.

======  ===========================  ===========================
Sample  emi_100mhz offset (mV)       emi_800mhz offset (mV)
======  ===========================  ===========================
1       9.95                         8.37
2       9.82                         8.29
3       10.05                        8.44
4       9.97                         8.40
5       10.08                        8.46
6       9.88                         8.31
7       10.08                        8.46
8       10.08                        8.45
9       9.60                         8.13
10      10.23                        8.58
Worst   10.23                        8.58
======  ===========================  ===========================

Without mismatch the same benches give 10.00 and 8.40 mV, so mismatch moves
the EMI offset by less than 0.5 mV.

CW sensitivity
--------------

CW, the pair wells' junction to the substrate, is an estimate, because neither
the kit's MOS models nor Magic's extraction carry it. It is computed in
``spice/ibastil.spice`` from the four drawn wells on TAIL (1025 um2 and 257 um,
printed by ``make layout``) as 193 fF. From ``make cw-sensitivity`` of
2026-12-24 (tt, extracted core, the same tree as the crossings above):

==========  ======================  ======================
CW          emi_100mhz (mV)         emi_800mhz (mV)
==========  ======================  ======================
96.5 fF     7.52                    5.96
193 fF      10.00                   8.40
386 fF      14.73                   12.84
==========  ======================  ======================

The offset grows with CW because the tail then follows the gates less, so
the pair converts more of the common-mode swing. Even at twice the estimate
it stays far below the limit.
