.. ----------------------------------------------------------------------------
.. crossings.rst
.. Figures at the crossings of the specified ranges
.. ----------------------------------------------------------------------------

=====================
modquad at crossings
=====================

1 Corners
=========

The sign-off corners pair slow devices with worst-case passives and fast
devices with best-case passives. The crossings pair them the other way, or
move the supply or temperature to the other end of its range, where the
band edges and the tank swing reach their extremes. They are listed in the
table below.

============== ======= ====== ====== ========
Corner         Process VDD    Temp   Passives
============== ======= ====== ====== ========
ff_hot_low     ff      1.14 V 85 C   wcs
ss_cold_bcs    ss      1.14 V -20 C  bcs
ff_cold_high   ff      1.26 V -20 C  bcs
ss_hot_bcs     ss      1.14 V 85 C   bcs
============== ======= ====== ====== ========

The corners, the benches and copies of their rows are held in
crossings/modquad.toml, which CI does not run. ``make crossings`` runs
them with ``signoff sim`` on two cores into build/crossings.

2 Results
=========

Every figure below comes from one ``make crossings JOBS=4`` run at commit
215fee4, with the drawn core simulated from its extracted netlist (fingers
merged per schematic device) and the other blocks from their schematics. The
block benches (tank, follower, bias, vbsw_loop) hold the leaf schematics. Each
figure is the worst value over the codes and Vtune ends that its row names,
as given in the table below. Every row is met at every crossing.

==================== ============= ===== ========== =========== ============ ==========
Row                  Limit         Unit  ff_hot_low ss_cold_bcs ff_cold_high ss_hot_bcs
==================== ============= ===== ========== =========== ============ ==========
function_quadrature  85 to 95      deg   89.95      89.98       89.98        89.95
tuning_full_cap      at most 5.10  GHz   4.672      5.041       4.947        4.964
tuning_min_cap       at least 5.51 GHz   5.686      5.906       5.838        5.869
tuning_overlap       at least 0    MHz   134.3      104.9       153.2        126.2
tuning_sequence_low  at least 45   deg   89.92      89.93       89.91        89.93
tuning_sequence_high at most 135   deg   89.95      90.01       90.01        89.96
lo_drive_i           at least 0.4  V     0.704      0.964       1.027        0.822
lo_drive_q           at least 0.4  V     0.705      0.965       1.029        0.824
lo_sequence          45 to 135     deg   89.95      89.95       89.95        89.95
stress_oxide         at most 0     lines 0          0           0            0
bias_tail_margin     at least 0.05 V     0.198      0.121       0.204        0.112
vbsw_buffer_margin   at least 60   deg   77.5       77.0        67.3         102.6
==================== ============= ===== ========== =========== ============ ==========

The main bench (code 4, Vtune at VDD/2) oscillated at 5.154, 5.429, 5.362
and 5.376 GHz at the four crossings, in the order of the table. The band
edges are the closest rows. Code 7 reaches 5.041 GHz at ss_cold_bcs, 59 MHz
below its limit, where the bcs passives give the least capacitance, and
code 0 reaches 5.686 GHz at ff_hot_low, 176 MHz above its limit. The run
before the fixed units to ground were added (doc/notes.rst, note 21) missed
tuning_full_cap at ss_cold_bcs with 5.155 GHz, and the first run, on the
schematic with the wide tail fingers, missed stress_oxide at ff_cold_high
(note 17).

The block benches gave the figures below in the same run. Capacitances are
differential and small-signal at 5.3 GHz, with the tank nodes at VDD, and
include the 85 fF of tank wiring that the cap_bank schematic carries on each
node as its estimate.

================================== ========== =========== ============ ==========
Figure                             ff_hot_low ss_cold_bcs ff_cold_high ss_hot_bcs
================================== ========== =========== ============ ==========
Bank capacitance, code 0 to 7 (fF) 126 to 380 109 to 312  108 to 312   109 to 312
Bank Q at code 7                   18.5       26.2        30.7         21.6
Follower pair gain, large signal   0.784      0.796       0.809        0.776
Follower input capacitance (fF)    19.5       18.4        19.3         18.5
Tail current (mA)                  5.56       5.56        5.67         5.70
================================== ========== =========== ============ ==========

3 Device stress
===============

The stress bench (extracted core) reports no Vgs, Vgd or Vds excess at any
crossing. The largest swing is at ff_cold_high, code 0, where the tank crest
reaches 2.23 V. There the varactor Vgs reaches 1.461 V at Vtune 0 and the
crest of an off bank plate 1.324 V, both within 1.6 V. The junction and
body terms reach 2.26 V (Vgb) and 2.25 V (Vdb) on MC and the followers at
that crossing, for the reasons given in doc/notes.rst, note 15.

4 Model
=======

The model bench was run at the crossings with ``signoff sim
crossings/modquad.toml model -j 4`` at commit ca29c13, which differs from
the sign-off run at 8f33c2a only in the enable cancelling capacitor (0.55
against 0.35 pF), and every model row is met there. The results are given in the table below, with the drawn
core extracted. The phase noise is the model's estimate from .noise
densities.

============== ==== =========== ================= ======== ====== =============== =============== ============
Crossing       Code Model (GHz) Transistors (GHz) Error    Q_L    Core terms      Bias lines      Phase noise
                                                  (%)             (dBc/Hz)        (dBc/Hz)        (dBc/Hz)
============== ==== =========== ================= ======== ====== =============== =============== ============
ff_hot_low     4    5.133       5.132             0.008    7.82   -116.1          -113.6          -111.6
ss_cold_bcs    4    5.433       5.433             -0.013   10.09  -119.2          -114.7          -113.4
ff_cold_high   4    5.353       5.351             0.047    10.15  -119.5          -115.0          -113.7
ss_hot_bcs     4    5.392       5.392             -0.006   8.22   -116.5          -113.2          -111.5
ff_hot_low     0    5.596       5.597             -0.020   9.46   -114.2          -112.9          -110.5
ss_cold_bcs    0    5.837       5.834             0.058    11.77  -118.3          -113.4          -112.2
ff_cold_high   0    5.754       5.742             0.212    11.58  -118.3          -113.7          -112.4
ss_hot_bcs     0    5.799       5.799             -0.009   9.56   -114.7          -112.4          -110.4
============== ==== =========== ================= ======== ====== =============== =============== ============

The closest row is pn_tail at code 0 and ss_hot_bcs, -112.41 dBc/Hz
against at most -112. The bias bench at the crossings, rerun with the
0.35 pF enable cancelling capacitor (``signoff sim crossings/modquad.toml
bias -j 4``), gave a tail gate step at enable of -9.3, +3.3, -0.8 and
+4.7 mV in the order of the table in section 1. The step is mostly the
difference between the line's standby and running levels, which the
cancelling capacitor cannot follow across corners (doc/notes.rst, note 28),
and it settles with the line's time constant of about 110 us.

5 Sleep and wake
================

The sleep, wake and reference loop benches were run at the crossings with
``signoff sim crossings/modquad.toml sleep wake vtail_loop -j 3`` at
commit 7de81b0, and the bias bench with ``signoff sim crossings/modquad.toml
bias -j 4`` at commit 079ae36, which differs from it in the wake timer
alone.
The drawn core is extracted and the other blocks are on their schematics.
The figures are given in the table below, the wake time as the later of EN
low and EN high.

============== ============ ============ ========== ============= ===========
Crossing       Sleep (uA)   Ready (mA)   Wake (us)  Loop PM (deg) Enable step
                                                                  (mV)
============== ============ ============ ========== ============= ===========
ff_hot_low     3.69         0.583        7.98       84.4          -0.49
ss_cold_bcs    0.0025       0.582        2.21       77.3          -0.73
ff_cold_high   0.058        0.639        1.60       79.5          -1.11
ss_hot_bcs     0.22         0.543        2.21       74.5          +1.42
============== ============ ============ ========== ============= ===========

The sleep current misses its row at ff_hot_low as at ff_hot, for the
reason given in doc/notes.rst, note 31. The first run at ff_hot_low put
VBSW 12.6 us after PD low, and the sleep pulls on the two filtered lines
were mended (note 34). The last node there is VTAIL with EN low, at
8.0 us, because the wcs filter resistor both lengthens the loop's time
constant and raises the leakage drop that the loop must remove. Every
other row is met at every crossing.

The model bench was rerun at the closest crossing of section 4, ss_hot_bcs
at code 0, with the reference loop (``signoff sim crossings/modquad.toml
model --corner ss_hot_bcs --at code=0`` at commit 18d3f20). It gave
pn_tail -112.53 dBc/Hz against -112.41 before, with the VTAIL term at
-125.8 dBc/Hz, and -110.4 dBc/Hz of phase noise. The other crossings of the
model were not rerun.

6 Sleep footer and mixed-process corners
========================================

The footer and the drawn periphery were run at the crossings with
``signoff sim crossings/modquad.toml BENCH --corner LIST -j 2``, the core,
midrail, bank bias and followers extracted and the bias block on its
schematic. The sleep and pd_stop benches ran at ff_hot_low between commits
e1e943b and 315000e, whose only change, the AWAKE driver's NMOS, does not
act in sleep. The table below gives their figures.

============== ============ ============ ============= ==============
Crossing       Sleep (uA)   Ready (mA)   PD stop (ns)  After stop (uA)
============== ============ ============ ============= ==============
ff_hot_low     0.536        0.571        8.63          0.536
============== ============ ============ ============= ==============

The sleep current at ff_hot_low was 3.69 uA before the footer (section 5)
and now meets its row.

The mixed-process corners sf (slow NMOS, fast PMOS) and fs at both ends of
supply and temperature carry the core's oxide margin. The stress bench ran
at the eight corners of section 1 at e1e943b, each at codes 0 and 7 and both
ends of Vtune. The PD rise in RUN (tpd 3 ns, code 0, Vtune at VDD) was run
again at 315000e at sf_cold_high and fs_cold_high, after the AWAKE driver's
NMOS was widened (doc/notes.rst, note 38). The table below gives the largest
core device voltage and the excess count of each.

============== ============== ======== ================= ========
Corner         Steady peak    Excess   PD rise peak (V)  Excess
               (V)            lines                      lines
============== ============== ======== ================= ========
sf_cold_high   1.563          0        1.574 (1.622)     0 (1152)
sf_cold_low    1.480          0        (1.515)           (0)
sf_hot_high    1.334          0        (1.418)           (0)
sf_hot_low     1.263          0        (1.322)           (0)
fs_cold_high   1.545          0        1.562 (1.597)     0 (0)
fs_cold_low    1.464          0        (1.496)           (0)
fs_hot_high    1.313          0        (1.388)           (0)
fs_hot_low     1.238          0        (1.295)           (0)
============== ============== ======== ================= ========

Figures in parentheses come from the first run, with the narrow AWAKE
driver. The worst steady peak, 1.563 V at sf_cold_high, is MC's Vgs at
code 0 with Vtune at VDD, inside the own row's 1.58 V. The six PD rise
cases not rerun were at most 1.515 V with the narrow driver, which only
raised the peak, so they are not expected to exceed it now.

The main and lo benches ran at four of these corners after 315000e. Every
row is met, as the table below shows.

============== ============= =============== =============== ===========
Corner         main (GHz)    LO drive code 0 LO drive code 7 Worst lag
                             (V, I / Q)      (V, I / Q)      (deg)
============== ============= =============== =============== ===========
sf_cold_high   5.452         1.069 / 1.071   1.051 / 1.054   89.95
sf_hot_low     5.218         0.890 / 0.891   0.730 / 0.731   89.95
fs_cold_high   5.404         1.045 / 1.047   1.054 / 1.056   89.95
fs_hot_low     5.167         0.874 / 0.875   0.747 / 0.748   89.95
============== ============= =============== =============== ===========
