.. ----------------------------------------------------------------------------
.. notes.rst
.. Design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=====================
modquad design notes
=====================

Each entry is a failure met while designing, with its cause and its fix.

1. Quadrature sequence reversed
===============================

The first two-core transient (schematic, tt, plain ngspice deck outside
sign-off) oscillated at 5.33 GHz with Q leading I by 90.0 degrees, from a
seed on IP, on QP and on IP with the opposite sign. The MC gates were wired
as the first table of the architecture (IP gated by QP, IN by QN, QP by IN,
QN by IP). The mode that wins is the one below the sign analysis of that
table, so the sign analysis is off by one inversion. The fix is the one the
architecture prescribes: the MC gate pairs of both cores are swapped (IP
gated by QN, IN by QP, QP by IP, QN by IN) and the output labels are kept.
The same deck then gave Q lagging I by 90.0 degrees from every seed.

2. Differential coil coupling of the wrong sign
===============================================

The first coil model coupled its two halves with k = 0.6 while both halves
were written from the tank end to the centre tap. A differential current
then flows through the halves in opposite senses, so the mutual inductance
subtracted. The tank resonated near 9.4 GHz and the cores latched into a
common-mode relaxation near 600 MHz. The second half is now written from the
centre tap to its tank end, so the differential inductance is 1.2 nH, and a
test of the model checks the inductance and Q at 5.3 GHz.

3. Too little loop gain at ss_hot
=================================

With 4.0 mA tails and 96 um MS and MC devices, the small-signal differential
conductance of one core at ss_hot (ss, 1.14 V, 85 C, .ac at 5 GHz with the
MC gates at AC ground) was -4.0 mS, against about 4.0 mS of tank loss at
code 7 (coil Q 9.2, bank Q 27). A stacked pair near the triode edge gives
less transconductance per milliampere than a plain cross-coupled pair, and
wider devices only add capacitance at the middle node (192 um gave -5.4 mS).
The tails were raised to 6.0 mA with 144 um MS and MC and 0.8 pF gate
coupling capacitors, which gives -7.2 mS at the same corner. The follower
sinks were lowered to hold the supply current inside the limit.
