.. ----------------------------------------------------------------------------
.. notes.rst
.. Design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=====================
modquad design notes
=====================

Each entry is a failure met while designing, with its cause and its fix.
Runs named "scratch" were plain ngspice decks outside sign-off; the others
are `signoff sim` runs of the project's benches on the schematic.

1. Quadrature sequence reversed
===============================

The first two-core transient (scratch, tt) oscillated at 5.33 GHz with Q
leading I by 90.0 degrees, from a seed on IP, on QP, and on IP with the
opposite sign. The MC gates were wired as the first table of the plan (IP
gated by QP, IN by QN, QP by IN, QN by IP). The mode that wins is the
opposite of the one the plan derived for that wiring. The fix is the one the
plan prescribes: the MC gate pairs of both cores are swapped (IP gated by QN,
IN by QP, QP by IP, QN by IN), and the output labels are kept. The same deck
then gave Q lagging I by 90.0 degrees from every seed.

2. Coil halves coupled with the wrong sign
==========================================

The first coil model wrote both halves from the tank end to the centre tap
and coupled them with k = 0.6. A differential current then runs through the
halves in opposite senses, so the mutual inductance subtracted. The tank
resonated near 9.4 GHz and the cores fell into a common-mode relaxation near
600 MHz. The second half is now written from the centre tap to its tank end,
and tests/test_inductor.py checks 1.2 nH and Q = 12 at 5.3 GHz.

3. Too little loop gain at ss_hot
=================================

With 4.0 mA tails and 96 um MS and MC, the differential conductance of one
core at ss_hot (scratch, .ac at 5 GHz, MC gates at AC ground) was -4.0 mS,
against about 4.0 mS of tank loss at code 7 (coil Q 9.2, bank Q 27). The
stack sits near the triode edge, so it gives less transconductance per
milliampere than a plain pair, and wider devices mostly add capacitance at
the middle node (192 um gave -5.4 mS). The tails were raised to 5.9 mA with
144 um MS and MC and 0.8 pF gate coupling capacitors, which gives about
-7 mS at ss_hot. The follower sinks were lowered from 1.5 mA to 1.0 mA to
keep the supply current inside its limit.

4. Band centre far too low
==========================

The first whole-circuit main run at tt oscillated at 4.26 GHz. The core
devices, the MS gate coupling and the other core's MC gates load each tank
with far more capacitance than the first estimate. The fixed pair of the
bank went from 270 fF to 75 fF per capacitor, which put code 4 at 5.25 GHz.

5. VBSW replica without headroom
================================

With the first-cut 24 um MS, the replica had to place VBSW within 50 to
80 mV of VDD, and its PMOS source ran out of headroom, so the tail node sat
0.08 V below the tail's saturation voltage at ss_hot. With the 144 um MS the
MS gate needs far less overdrive. The MS copy was resized to one 6 um finger
(1:24), its feed to 125 uA and the triode tail copy to 1.0 um, which puts the
tail node 0.07 to 0.15 V above saturation at the four corners (scratch DC
sweep, now the bias bench).

6. Seed larger than 1 mV
========================

The seed charge was first sized from 0.7 pF of differential tank
capacitance, and the start-up bench at tt read 1.03 mV of seed swing at code
4. The tank holds less than that estimate, so the seed is now sized from
0.55 pF, below the least tank capacitance at any code and corner.

7. Tuning starts from a wrong operating point
=============================================

In the first tuning deck every start after the first found no oscillation.
A transient that follows another one in the same ngspice deck began from a
wrong operating point (IP at -0.91 V, tail current off), because the solver
started from the state the previous run left. Each start now sets its code
and tuning voltage with alterparam and is reset before its transient.

8. Coil-to-coil coupling 1.25 times too strong
==============================================

The first pair model coupled each half of one coil to both halves of the
other with kc. Summed over the four pairs this is a mutual inductance of
1.25 kc times the differential inductance, because each half is
L/(2(1 + 0.6)). The test of the coil model caught it, and each half now
couples with kc (1 + 0.6)/2.

9. Tail gate line steps up at enable
====================================

The filtered tail gate line (1 MOhm rhigh, 20 pF cap_cmim and the tail
gates) stays charged in standby, while the cores are held off by VBSW at VSS.
The tails then sit in triode with no drain voltage and hold their full
channel charge. At enable they saturate and give part of it back to the gate
line. In the first scratch transient at tt (456/1 tails, 0.34 pF from the
inverted enable onto the line) VTAIL ended 15 mV above its standby value,
and the tail current 8.7% above its DC value, a step that the line needs
about 30 us to remove. The cancelling capacitor from the inverted enable is
now 0.66 pF (21 um square), and the bias bench prints the remaining step
(vtail_enable_mv, -3 to +2 mV at the four corners).

10. VBSW buffer rang when switched by EN
========================================

The VBSW port is driven by a flipped voltage follower (PMOS follower M17,
pull-up M18) whose gate is the RC-filtered replica level. When EN switched
its sink and parked its pull-up, the scratch enable transient at tt showed
VBSW ringing at about 50 MHz with 72 mV peak to peak after 30 ns, because
both loop poles were near each other. The buffer now runs always, with
1 pF from its pull node to VDD and 1 pF on its output, and EN acts on a PMOS
switch between buffer and port and on an NMOS pull-down at the port. A
0.6 pF capacitor from the inverted enable kicks the pull-up on at the edge,
so enable to 90% tail current is 5.0 ns at tt and 7.5 ns at ss_hot.

11. VBSW noise from the buffer sink
===================================

The first buffer had its 150 uA sink gated from the IREF diode, which the
filter does not reach. The scratch .noise at tt read 7.6 nV/rtHz at 1 MHz on
VBSW, with the IREF diode, the sink and the follower about equal. The sink
gate moved to the filtered tail line and the follower grew to 120/1, which
gave 5.3 nV. The bias_noise bench then read -113.4 dBc/Hz at tt and
-111.6 dBc/Hz at ff_hot, the VBSW term alone -113.9 there (0.46 MHz/mV of
pushing). The buffer current was doubled (240/1 follower, 360 uA sink), the
port switch widened to 80 um, the gate filter capacitor raised to 15 pF and
the tail line capacitor to 25 pF. The bench now reads -113.6 dBc/Hz at
ff_hot and -114.9 at tt.

12. Tail margin lost to the level-shift branch
==============================================

The buffer's level shift is cancelled by a copy of its follower hanging from
the replica node. At 1:3 that copy took 60 uA of the replica feed, and at
ss_cold the PMOS feed gave only 145 uA, so the MS copy ran at 82 uA instead
of 125 uA. The bias bench read a tail margin of 0.036 V at ss_cold and
0.040 V at ss_hot. The copy now runs at 1:12 (30 uA), which gives 0.085,
0.073, 0.140 and 0.210 V at ss_cold, ss_hot, tt and ff_hot.

13. Oxide stress on the varactor and the off bank switches
==========================================================

The stress bench of the first cut (SWSOA on, 5 ns of steady oscillation
after a 0.1 V seed) reported Vgs and Vgd excesses at every corner, with
the tank crest at 2.10 to 2.15 V at code 0 and the worst oxide value at
2.13 V (tt, code 0). The varactor gate sat on the tank, so its Vgs reached
the crest at Vtune 0. The off switches had both plates at VDD through the
52 kOhm resistors, so a plate crest reached 2.10 V against a grounded gate.

The varactor gate is now AC-coupled through a 44 um by 44 um cap_cmim
(about 2.9 pF, ten times the largest varactor capacitance) and biased from
VVG through 52 kOhm. The varactor grew from 26 um to 44 um to keep the
range. The inverters that bias the off plates now take their high level
from VPLATE in place of VDD. Both taps come from the new midrail divider
(about 25 uA from VDD, each tap held by a 1.35 pF cap_cmim).

14. Gate and plate bias too high at the largest swing
=====================================================

With VVG at 0.60 VDD and VPLATE at 0.55 VDD, as first planned, the stress
bench was clean at the four corners, but the varactor Vgs reached 1.572 V
at tt and 1.69 V at ff, 1.26 V, -20 C, where the tank crest is 2.30 V.
The crest of the tank, of a plate and of a varactor gate stands about
0.93 to 1.04 V above its mean, more than the swing estimated in the plan,
because the waveform carries a second harmonic. The taps were lowered to
0.49 VDD (VVG) and 0.46 VDD (VPLATE). The same crossing then showed the
bit 2 switch at Vds 1.62 V, because the two plates of an off bit swing in
antiphase. The switches were widened by 1.4 times (14, 28 and 56 um), which
adds plate capacitance to ground and lowers the plate swing, and the
switch Vds fell below 1.6 V. The tuning overlap at ss_cold fell from 114 to
81 MHz with the lower VVG, still above the first cut's 67 MHz.

15. Junction and body terms above 1.6 V
=======================================

After the fixes above, the stress bench (``signoff sim`` of the stress
bench on the schematic at the four corners, codes 0 and 7, Vtune at 0 and
VDD) reports no Vgs, Vgd or Vds excess, and still reports the junction and
body terms below. Every one sits on a device with a terminal on a tank
node, whose mean is VDD because the coil centre taps go to VDD, so its
crest lies about 0.9 V above VDD whatever the device's own bias. The worst
values at each corner are given in the table below (all at code 0).

======== ================== ========== ===========
Corner   Vgb (MC, follower) Vdb (MC)   Vgb (MS)
======== ================== ========== ===========
tt       2.153 V            2.148 V    1.618 V
ss_cold  2.065 V            2.060 V    1.616 V
ss_hot   1.896 V            1.893 V    below 1.6 V
ff_hot   2.126 V            2.120 V    below 1.6 V
======== ================== ========== ===========

No Vsb excess remains, because the off bank plates now sit at VPLATE.
These terms are accepted for two reasons. Vdb is the reverse bias of the
MC drain junction to the substrate and puts no field across the gate
oxide. Vgb of MC, MS and the followers exceeds 1.6 V only while their
channels are inverted, so the oxide then carries Vgs and Vgd, which the
bench holds within 1.6 V, and the remainder falls across the depletion
layer under the channel. Lowering them would need a lower centre-tap
voltage or a smaller swing, and both cost start-up margin and LO drive.

16. Phase-error sigma above the stretch row
===========================================

The first cut missed the 0.5 degree stretch row for phase-error sigma at tt
(0.691 degree, binding row 1.0 degree met). The kit draws the length and
width of each MOS instance once, with fixed sigmas of 2 nm and 4 nm, so the
24-finger MS and MC devices mismatched like single fingers, and a review
breakdown put 0.56 degree on the MS pairs and 0.34 degree on the MC pairs.
MS and MC of each half are now four separate instances of 36 um (l = 0.2 um,
ng = 6, later ng = 2 as drawn) in parallel, MS1A to MS1D and so on, each with its own draw. m=
copies would share one draw and were not used. The total width and the
finger width are unchanged.

The attempts below are all `signoff sim signoff/modquad.toml phase -j 2
--corner tt --samples 30` on the schematic.

======================  ============  =============  ===================
Core devices            Mean (deg)    Sigma (deg)    Imbalance sigma (dB)
======================  ============  =============  ===================
First cut, 1 x 144 um   -0.315        0.691          0.0443
Attempt 1, 4 x 36 um    -0.114        0.252          0.0281
======================  ============  =============  ===================

Attempt 1 meets the stretch row at half its limit, so no second split was
tried. The phase sequence over the 30 samples ran from 89.33 to 90.30
degrees. The first-cut line was rerun from the commit before the split with
the same command, and it repeats the README figures.

The split leaves the other rows met. The checks below were run on the
schematic with the split core (`signoff sim signoff/modquad.toml BENCH -j 2`
at the corners shown).

=====================  =======  ========  ========  ============  ============
Row                    Bench    tt        ss_hot    First cut tt  First cut ss_hot
=====================  =======  ========  ========  ============  ============
function_freq_tt       main     5.171               5.201
function_quadrature    main     89.77     89.88     89.76         89.87
startup_time           startup  6.68      8.89      6.60          8.75
startup_seed           startup  0.783     0.758     0.791         0.765
startup_sequence       startup  89.77     89.88     89.76         89.87
lo_drive_i, code 7     lo                 0.695
lo_drive_q, code 7     lo                 0.695
=====================  =======  ========  ========  ============  ============

The first-cut figures are those of the README results table, which holds the
worst code of the lo bench (0.703 V at ss_hot) rather than code 7 alone.
The limits are 5.10 to 5.51 GHz (tt only), 85 to 95 degrees, 30 ns, 1 mV,
45 to 135 degrees and 0.4 V.

The band centre at tt fell by 30 MHz and the seed swing by 1%, which
points to more capacitance on the core nodes. The kit's subcircuit computes
the diffusion areas from ng when none are given, and four 6-finger
instances carry eight outer source ends where one 24-finger device had two
(35 against 29 um2 and 204 against 166 um of source for each MC or MS
of a half), at X1, X2 and TAIL. This was not separated by a run. The drawn
core later took two 18 um fingers for each instance, each instance on a
diffusion of its own, and the schematic followed it (ng = 2), so the
junction areas of the extracted core come from the drawing.

The breakdown of attempt 1 was taken with `make phase-breakdown GROUPS="ms
mc everything"`, which runs the phase bench at tt over 30 samples on copies
of the netlists under build/breakdown with mismatch left on one group. Only
the groups that the split changes were run, because each group takes about
nine minutes on two cores. The script turns mismatch off on every other kit
device by giving its instance mm_ok=0, which the kit's sg13_lv, cap_cmim and
rppd subcircuits read (a check deck gave the same current and capacitance
for such instances at three seeds). The product cells are not touched.

=============  ===========  ==================  ==================
Group          First cut    Attempt 1 (deg)     Attempt 1 imbalance
               (deg)                            sigma (dB)
=============  ===========  ==================  ==================
MS             0.56         0.243               0.0030
MC             0.34         0.157               0.0245
Everything     0.69         0.252               0.0281
=============  ===========  ==================  ==================

The first-cut column is the review breakdown of the 1 x 144 um core. Both
pairs fell by a little more than the factor of two that four independent
draws give. The MS pairs still set most of the sigma, so a split into eight
instances is the next step if the stretch row is ever tightened. The groups
share their seeds, so their squares need not add up to the total, and the
everything group repeats attempt 1 to the last digit.

17. Tail current too high with the drawn tail fingers
=====================================================

The tail was first redrawn as 456/1 um in 16 fingers of 28.5 um, while the
IREF diode M3 kept its 3.6 um fingers. Narrow fingers carry less current per
width, so the tail mirrored 8.4 mA at tt (bias bench) in place of the
planned 6 mA, the supply current read 21.0 mA at tt (current bench, drawn
core extracted) against the 18 mA limit, and the larger swing overstressed
MC. The stress bench at ff_cold_high of the crossings configuration
(ff, 1.26 V, -20 C, bcs, code 0, core on the schematic) read a tank crest
of 2.41 V with MC at Vgs 1.866 V, Vgd 1.798 V and Vds 1.714 V. The drain and
gate of MC sit on two tanks whose means are both VDD, so only a smaller swing
helps.

The tail is now 432/1 um in 120 fingers of 3.6 um, the diode's own finger,
drawn as eight rows of fifteen, so the mirror ratio (1:60) is set by finger
count. With the drawn core extracted at tt the bias bench reads 5.71 mA of
tail current, the current bench 15.86 mA of supply current, and the stress
bench no Vgs, Vgd or Vds excess at codes 0 and 7 and both ends of Vtune.
A second fix, which kept the wide fingers and widened the diode to 10.4 um
(with the VBSW buffer sink resized to follow the lower tail gate line), was
also tried on the schematic and gave 5.7 to 6.2 mA at the four corners and
no stress excess at ff_cold_high (crest 2.21 V). It was not kept, because a
mirror of unequal fingers depends on the narrow-width effect across corners.

18. VBSW buffer phase margin below 60 degrees
=============================================

The VBSW buffer is a feedback loop (follower M17 and pull-up M18), so its
phase margin must be shown. A 0 V probe (Vloop) now opens the loop at the
follower source, and the vbsw_loop bench finds the loop gain by
Middlebrook's double injection, with both cores on VBSW, at EN low and EN
high. With 1 pF on the pull node the margin fell below 60 degrees at
ff_hot and at the ff_cold_high crossing, in both cases with EN low, where
the output carries only its own 1 pF.

The pull node is now the dominant pole. Its capacitor CY grew from 1 pF to
3 pF (45 um square), which lowers the unity-gain frequency to 20 to
102 MHz. A scratch step of the buffer input at ff_cold_high agreed, with
9.5% overshoot before and 4.6% after. Enable to 90% tail current is now
4.0 to 7.2 ns. The figures before (1 pF, with the tail of note 16
uncorrected) and after are given in the table below, from ``signoff sim``
of the vbsw_loop and bias benches on the schematic.

============== ============ ============ ============ ============
Corner         Margin       Margin       Enable       Enable
               before       after        before       after
============== ============ ============ ============ ============
tt             63.9 deg     74.4 deg     5.35 ns      5.21 ns
ss_cold        73.2 deg     80.3 deg     7.96 ns      7.08 ns
ss_hot         100.3 deg    97.8 deg     8.06 ns      7.15 ns
ff_hot         57.6 deg     70.2 deg     3.74 ns      4.05 ns
ff_cold_high   51.3 deg     67.4 deg     not run      4.13 ns
============== ============ ============ ============ ============

The probe is a plain 0 V source, which the LVS netlist drops without
joining its two nets, so a drawn bias block must short it in the layout
netlist.

19. Power-up time before the first enable
=========================================

The tail gate line settles through 1 MOhm into about 32 pF, and the VBSW
filter and the buffer sink follow it. An enable given too soon after
power-up would start the cores below their tail current. The power_up
bench ramps VDD and IREF from zero in 1 us with EN low and gives the time
after which VTAIL and the buffer output stay within 1% of their final
values. The results are given in the table below.

======== ================ ======================= ===========
Corner   VTAIL            Buffer output           power_up_us
======== ================ ======================= ===========
tt       173 us           142 us                  173
ss_cold  260 us           225 us                  260
ss_hot   205 us           158 us                  205
ff_hot   102 us           78 us                   102
======== ================ ======================= ===========

The datasheet is to state a minimum of 300 us from a settled supply and
IREF to the first enable. No row holds power_up_us, because the specification
gives no limit for it. The VTAIL time constant stays set by the phase-noise
filter, so a shorter power-up would need a switched fast charge of the
line.

20. Varactor gate noise missing from the bias-noise estimate
============================================================

The bias_noise bench took VTAIL, VBSW and the tail's own noise, but not the
varactor gates. Each gate is biased from VVG through a 52 kOhm rppd against
about 3 pF (coupling capacitor and varactor), a pole near 1 MHz, so at
1 MHz a gate carries 18 to 24 nV/rtHz of its own resistor's noise. The VVG
tap (about 12 kOhm, 1.35 pF) adds 10 to 11 nV/rtHz, of which 0.65 to 0.79
reaches the gates. The bench now has a source in the VVG line at the midrail
output and takes the gate resistors from the P-N difference of each tank's
gates, each gate pushing with a quarter of the VVG pushing. The bench itself
failed before this change, because midrail was missing from its cell list.

The ``signoff sim`` runs of the bias_noise bench on the schematic (code 4,
Vtune VDD/2) give the figures below for the committed design, in dBc/Hz at
1 MHz. The tail column is the sum of the VTAIL, VBSW and own terms.

======== ============ ======== ======== ======== ========
Corner   VVG pushing  VVG      Gates    Tail     pn_tail
======== ============ ======== ======== ======== ========
tt       172 MHz/V    -120.8   -117.9   -116.1   -113.1
ss_cold  158 MHz/V    -122.8   -119.8   -117.0   -114.5
ss_hot   171 MHz/V    -120.8   -117.6   -115.5   -112.7
ff_hot   208 MHz/V    -117.8   -115.1   -114.6   -110.9
======== ============ ======== ======== ======== ========

At code 0 the pushing is larger (247 MHz/V on VVG), and the same run at
ff_hot reads -109.7. A larger VVG hold capacitor alone was tried first:
20 pF (four 58 um squares) lowered the VVG term by 3.4 to 4.5 dB, and the
bench read -113.5, -114.9, -113.1 and -111.4 at tt, ss_cold, ss_hot and
ff_hot. The gate resistors' own term and the tail terms together exceed
-112 at ff_hot, so the gate resistors must change.

Raised to rhigh, the gate resistors put the gate pole well below 1 MHz,
which lowers their own noise there and filters VVG. The rhigh rows below
combine the .noise deck of the bench, run on a copy of the netlist with the
gate resistors changed and the 1.35 pF hold, with the pushing of the runs
above. The row at ff_hot and code 0 with 0.5 MOhm was also run as a whole
bench on that copy.

=================== ========= ========= ========= ========= ==============
Gate resistors      tt        ss_cold   ss_hot    ff_hot    ff_hot, code 0
=================== ========= ========= ========= ========= ==============
rppd 52 kOhm        -113.1    -114.5    -112.7    -110.9    -109.7
rhigh 0.5/170 um    -115.6    -116.7    -115.0    -113.4    -112.6
rhigh 0.5/340 um    -115.8    -116.9    -115.2    -114.0    -113.2
=================== ========= ========= ========= ========= ==============

The 1 MOhm rhigh (0.5/340 um, as in the bias filters) is the fix, with
1.2 dB of margin at the worst case. It makes the gate time constant about
3.3 us at tt and 5 us at ss_cold, which only matters after power-up, because
midrail stays on in standby. With it the VVG term falls below -134 dBc/Hz,
so the VVG hold capacitor stays at 1.35 pF. The pn_tail row now covers
codes 0 and 4.

The gate resistors are now 1 MOhm rhigh (0.5/340 um), drawn as four straight
85 um pieces in series under each varactor, and the bias_noise bench runs
on the extracted core (note 24).

21. Band centre 10% low on the extracted core
=============================================

The first extraction of the drawn core added about 138 fF of wiring to each
tank node (Magic, C only), against the 45 fF that the leaf cells' wire-load
estimates held. The main bench on the extracted core at tt read 4.675 GHz at
code 4 against the 5.10 to 5.51 GHz row, and 4.79 GHz once the fingers were
merged. Most of the wiring is the MC drain and source columns side by side
over 18 um fingers (34 fF from each tank node to its MC source node), the
P-to-N coupling in the MC row (28 fF) and the rails and trims (45 fF to
VSS). The fixed pair of the bank (two 75 fF caps across the tank) was taken
out, which put code 4 at 5.44 GHz at tt, and the tuning rows were met at the
four corners. The crossings run then missed tuning_full_cap at ss_cold_bcs
(5.155 GHz against at most 5.10), because the band sat high. One 50 um2 unit
from each rail to VSS now takes the fixed pair's place. The tuning bench on
the extracted core then read 4.76 to 4.88 GHz at full capacitance and 5.79 to
5.83 GHz at least capacitance at the four corners, and 5.041 GHz (ss_cold_bcs)
and 5.686 GHz (ff_hot_low) at the worst crossings. The cap_bank schematic
carries 85 fF of tank wiring on each node as the stand-in's estimate.

22. Extracted core too slow to simulate
=======================================

Magic extracts one MOS device per finger, so the drawn core came out with
152 devices against 44 on the schematic, and the main bench at tt took
1 min 49 s against 28 s on the schematic (one thread). The per-finger
devices also drew mismatch once per finger. modquad.fingers now merges the
fingers of the extracted core back into as many devices as the schematic
has in parallel on the same nets, with the junction areas summed per net,
and leaves out the shorted dummies. The merged netlist is the one that
modquad.toml simulates (cell key extracted). The main bench at tt then took
about 60 s, most of the rest from the 313 wiring capacitors. Dropping the
capacitors under 0.1 fF (0.1% of the total) saved only 12% and was not done.

23. Stress bench names of inner nets
===================================

The stress bench probed the varactor gate and a bank plate as
xdut.xcore.xvar_i.gate_p, which the extracted core names xvar_i_gate_p, and
every stress run on the extracted core was void. The probes now use the
extracted names, so the stress bench holds the extracted core only, as the
other whole-circuit benches do.

24. Bias noise over its row at ff_hot on the extracted core
===========================================================

With the 1 MOhm gate resistors the varactor terms fell to -120 dBc/Hz or
less, but the bias_noise bench on the extracted core (``signoff sim`` at the
four corners, codes 0 and 4) read pn_tail -111.39 dBc/Hz at ff_hot and
code 0, against at most -112. The terms there were VTAIL -115.96, VBSW
-117.41, the tails' own noise -117.07 and the gates -120.42. The core
pushes harder at code 0 (2.5 MHz/mV on VTAIL), where the bank adds the least
capacitance. The VTAIL filter capacitor was doubled to 50 pF (ten 58 um
squares), which lowers the filtered resistor and mirror noise at 1 MHz by
about 5 dB. The same bench then read -112.60 at ff_hot and code 0 and
-113.59 at ss_hot and code 0, and the clean-clone CI run read -113.8,
-114.1, -113.6 and -112.7 dBc/Hz at tt, ss_cold, ss_hot and ff_hot. The
power-up time before the first enable grew to 166 to 427 us (power_up bench),
and the enable charge step changed sign with the new tail, so the cancelling
capacitor went from 0.66 to 0.55 pF, which leaves -2.1 to +2.0 mV
(bias bench).

25. Layout rule and symmetry failures of the drawn core
=======================================================

The first runs of layout/qvco_core.tcl through the kit's DRC deck (``signoff
run signoff/qvco_core.toml --only drc,lvs``) and its extraction failed in
the ways below. Each is fixed in the script.

- The generated MOS cells leave their gate contact pads 0.15 um apart
  (M1.b) and under minimum metal2 area (M2.d). Every device now gets
  metal1 and metal2 bars over its pads, the metal2 bar held 0.21 um clear of
  the column tops.
- A via4 under a cap_cmim bottom plate is refused (MIM.i). Each plate now
  leaves on a metal5 tab, and the via sits on the tab.
- The plate bias resistors overlapped the widened bank switches, and the
  deck read the resistor poly over diffusion as a 3.3 V FET (Gat.a3, TGO.a);
  the resistors now start below the tallest switch. The varactors lacked a
  substrate tie within 20 um (LU.b); the tap strip now runs under them too.
- A Magic command that fails does not stop the script, so a misspelt
  variable once left the VTUNE bus unconnected, which only LVS showed. The
  drawing now runs under one catch, and a failure leaves no GDS.
- The extracted tank nodes differed by 5.4 fF, because the P rail sits
  higher than the N rail and the I core's gate buses step past the Q core's.
  Trim plates at the rail ends, their lengths set from the symmetry figures,
  now even them out. The MC gate lines then differed by 2.6 fF, because the
  B-gate joiner of the MC row ran 0.4 um beside the GP strap; the GP and GN
  straps now pass between the A and B joiners, which brings the spread to
  0.20 fF.

26. Model frequency 1.4% high with the tank common mode held
============================================================

The first forced runs of the model held each of the four tank ports by a
source at VDD plus its share of the quadrature drive (scratch deck at tt,
code 4, drawn core extracted). At 1.35 V and 5.29 GHz the I port read
-2.06 mS and 0.719 pF, and the balance against the coil put the oscillation
at 5.366 GHz, 1.4% above the 5.291 GHz of the main bench. The free-running
tank nodes carry a common-mode swing of 150 mV at 2 f0, because the coil's
common-mode inductance is small, and that swing moves the conduction of MC
and MS. Each tank's differential voltage is now forced by two floating
sources, and its common mode returns through the tank's own coil model. The
same scratch run then read 0.736 pF (common-mode swing 153 mV) and put the
oscillation within 0.06% of the transient. The model bench at tt reads
5.2919 GHz against 5.2913 GHz.

27. MS gate resistors missing from the bias-noise estimate
==========================================================

Each MS gate is biased from VBSW through a 5/0.5 um rppd, about 3 kOhm,
against 1 pF of coupling capacitor and gate, a pole near 50 MHz, so at
1 MHz the gate carries the resistor's full noise of 6.7 nV/rtHz. The bias
noise bench counted the VBSW line but not these resistors. They are now
taken as the varactor gate resistors are, from the P-N difference of each
core's MS gates, each gate with a quarter of the VBSW pushing. In the model
bench at tt (code 4) the four give -123.1 dBc/Hz, and pn_tail moved from
-115.25 to -114.59 dBc/Hz.

28. Bias noise over its row at ff_hot, code 0, with the MS gate resistors
=========================================================================

With the MS gate resistors counted (note 27), the model bench (``signoff
sim`` of the model bench at the four corners, codes 0 and 4, drawn core
extracted) read pn_tail -111.97 dBc/Hz at ff_hot and code 0, against at
most -112. The terms there were VTAIL -120.7, VBSW -118.0, the core's own
low-frequency noise -117.1, the varactor gates -120.3, the MS gates -120.0
and VVG -133.2 dBc/Hz. The core's own term and the two gate terms are set
by the drawn core, and the VBSW term by the buffer's loop, whose phase
margin is a row of its own. The VTAIL filter capacitor was doubled to
100 pF (twenty 58 um squares), which lowers the VTAIL term by about 5 dB.
The same run at ff_hot and code 0 then read -112.37 dBc/Hz. The VTAIL time
constant doubles, so the power-up time before the first enable grew from
166 to 427 us to 301 to 548 us (power_up bench), and the bias block's
device area grows by about 34,000 um2 of MIM.

The enable charge step on VTAIL changed with the larger filter. The bias
bench reads it as VTAIL 40 ns after the EN edge against the operating point
with EN high, so it holds the standby offset of the line as well as the
charge of the tail channel and of the cancelling capacitor CK, and only the
charge part halves with the capacitance. With CK at 0.55 pF the step read
-1.5, -0.6, +0.1 and -5.4 mV at tt, ss_cold, ss_hot and ff_hot, against
-2.1 to +2.0 mV with 50 pF, and with CK at 1.1 pF it read -5.7 to
-11.7 mV. CK is now 0.35 pF (15 um square), which gives +0.7, +1.5, +2.2
and -3.0 mV. At ff_hot the VTAIL pushing turns -3.0 mV into about 7 MHz,
which settles with the line's time constant of about 110 us.

29. VBSW buffer conducting in sleep
===================================

The first sleep operating point (scratch deck at tt, tank ports at VDD, PD
high) drew 490 uA. The buffer's gate node had been pulled to VSS and its
pull node to VDD, so the PMOS follower saw VDD on the pull side and 0 V on
its gate and conducted 176 uA into the output pull-down, while the
pull-up, whose gate sat half way, fought the same pull-down with the rest.
The buffer's gate node is now pulled to VDD in sleep, which turns the
follower off from either side. The same deck then read 0.16 uA.

30. Ready current over 0.70 mA with the exact mirror
====================================================

With the reference gate on the filtered line, the tail leakage no longer
lowers VTAIL by 7 mV, and every mirror branch carries its full current.
The scratch ready current at tt rose from 0.696 to 0.710 mA, over the
0.70 mA row. The follower sink reference branch (100 uA) fed the sink line
only through a switch that EN opens, so it ran for nothing in standby. An
NMOS switch driven by the internal enable now sits in that branch. The
sleep bench reads 0.53 to 0.63 mA at the four corners.

31. Sleep current over 1 uA at ff_hot
=====================================

The sleep current row is missed at ff_hot. Three attempts were made, each a
scratch operating point of the whole circuit with PD high, the tank ports
at VDD and EN low at ff_hot, and then the sleep bench:

1. Every bias branch switched off, with the midrail divider opened at its
   top: 6.4 uA. The two cores' stacks drew 3.2 uA and the four follower
   sinks 2.3 uA. A follower's input sits at VDD through the coil, so its
   sink (40/0.5 um, gate at VSS) carries the DIBL leakage of a 1 V drain.
2. A 40/0.13 um NMOS foot under each follower sink, off in sleep through a
   new bias output AWAKE, with a 1:10 copy under the sink reference diode:
   4.25 uA, and 4.34 uA in the sleep bench once the keeper of note 32 took
   its 0.1 uA. The sinks then leak 37 nA each.
3. A device-by-device list of the drain currents showed 1.1 uA outside the
   cores. The VBSW buffer sink (46.8/2 um, gate at VSS) leaked 465 nA,
   because its drain is held at VDD to keep the buffer's pull-up off. It
   now has a 48/0.13 um foot, and the shift sink a 1:12 copy, both off in
   sleep, and the midrail's top switch went from 20/0.13 to 40/0.3 um:
   3.74 uA. Outside the cores 0.51 uA remains, from the keeper, the four
   followers and the buffer's pull-up and pull-down.

What remains is the subthreshold current of the two cores, 1.6 uA each:
VDD reaches each tank node through its coil, MC is on because its gate is
the other tank at VDD, and MS and the tail are off with their gates at
VSS. No line outside the drawn core can lower it further, since VBSW and
VTAIL already sit at VSS. A footer under the tails or longer MS devices
would be a change of the drawn core, which this step does not make. The
row stays open at ff_hot with 3.8 uA in the sleep bench, and is met at the other corners.

32. Varactor gates late after wake at ss_cold
=============================================

The first wake bench at ss_cold put the varactor gates 12.8 us after PD
low, against 10 us. Through sleep the keeper held VVG 25 mV above its RUN
value, and the gates, behind 1 MOhm, settle with about 4 us at that corner.
The charge shared between VVG and the discharged divider at the moment
the switch closes was suspected first, and a delay now closes the switch
about 250 ns after the divider has settled, but the figure did not move.
The cause was the keeper's top device, whose n-well had been tied to its
drain instead of VDD, so its source junction was forward biased and the
upper half of the keeper ran stronger than the lower. With the well on
VDD the gates hold within a few millivolts through sleep, and the wake
bench reads 1.5 to 4.5 us at the four corners. This slip is kept as the
planted fault keeper_well_on_drain.

33. Enable step on VTAIL with the reference loop
================================================

The bias bench read the VTAIL step 40 ns after enable as +4.1, +2.6 and
+6.2 mV at tt, ss_cold and ff_hot with the reference loop, against -3 to
+2 mV before. The transient itself had not changed: a copy of the old bias
block in the same deck stepped by the same +4.1 mV at tt. The old block's
ready and enabled operating points differed by the tail leakage through
RF (3.4 mV at tt), which the cancelling capacitor had been sized to meet.
With the loop both operating points sit within 0.2 mV, so the whole
channel charge shows. CK went from 0.35 to 0.8 pF (23 um square), and the
step now reads -0.9, -2.1, -0.4 and +1.0 mV at tt, ss_cold, ss_hot and
ff_hot, which the loop removes with its time constant of 3 to 6 us.

34. Sleep pulls leaking into the filtered lines at ff_hot_low
=============================================================

At the crossing ff_hot_low (ff devices, 1.14 V, 85 C, wcs passives) the
first wake bench put VBSW with EN high 12.6 us after PD low, 2.25 mV off
its settled value at 10 us. The PMOS that holds the buffer's gate node at
VDD in sleep (1/0.13 um) leaked tens of nA into that node through run,
which the 1 MOhm gate resistor turned into an offset that settles with
20 us after the fast path opens. The VTAIL pull-down (2/0.13 um) did the
same to the tail gate line. Both are now 0.5/2 um, which still empties
their lines within a few microseconds in sleep. VBSW then settles in
1.7 us there, and the wake time is 9.25 us, set by VTAIL with EN low.

35. Wake with a late reference current
======================================

The first wake timer ran from PD alone (1.8 MOhm into 2 pF). With the
bench's IREF arriving 1 us after PD low, a scratch copy of the wake bench
at ff_hot put the wake at 49 us: the fast paths were open again before the
tail gate line had charged, and the line then charged through its 1 MOhm.
The timer capacitor is now precharged to VDD in sleep and drawn down by a
0.5/17 um copy of the reference device, about 0.4 uA, so its 3 us start
when IREF does. The same scratch run reads 5.0 us, and the wake bench 1.5
to 4.0 us at the four corners and 8.0 us at ff_hot_low. At power-up the
timer starts empty and no fast path runs, so the VBSW buffer's filter
takes 40 to 90 us to settle after supply-on (power_up bench).

36. Sleep current of the cores' stacks at ff_hot
================================================

Note 31 left 3.2 uA of the 3.8 uA sleep current at ff_hot in the two cores'
MS and tail stacks. A footer under each core's tail, between the tail's
source and VSS with its gate on AWAKE, now cuts that path. The candidates
were run in a scratch operating point of one core stack with the bias block
(PD high, tank nodes at VDD for the off current at ff_hot, RUN at ss_hot
and 1.14 V for the drop), before the footer copies were added:

================================  =============  ==============  ==========
Footer                            Off at ff_hot  Drop at ss_hot  Gate (tt)
================================  =============  ==============  ==========
none                              1.62 uA        0               0
sg13_lv_nmos 400/0.13 um          (not run)      10.3 mV         0.28 pF
sg13_lv_nmos 600/0.13 um          0.437 uA       (about 7 mV)    0.42 pF
sg13_lv_nmos 600/0.2 um           0.912 uA       (not run)       (not run)
sg13_hv_nmos 2000/0.45 um         (not run)      19.5 mV         (not run)
sg13_hv_nmos 4000/0.45 um         (not run)      10.2 mV         (not run)
sg13_hv_nmos 6000/0.45 um         0.028 uA       6.9 mV          (not run)
sg13_hv_nmos 7200/0.45 um         (not run)      5.9 mV          11.6 pF
================================  =============  ==============  ==========

Off currents are per core. With 0.51 uA outside the cores, an LV footer
sized for the drop leaves about 1.4 uA, so the thick-oxide device was
taken: 720 fingers of 10/0.45 um a core. A 1:57.6 copy under the reference
device and a 1:46 copy under the VBSW replica's tail copy keep the tail
current (5.73 mA at ss_hot with the copies, 5.43 mA without). The AWAKE
driver became 16/0.13 um PMOS and 8/0.13 um NMOS for about 24 pF of gates,
and then a 32/0.13 um NMOS (note 38).
The sleep bench then read 0.57 uA with EN low and 0.65 uA with EN high at
ff_hot (scratch `signoff sim` at 2f5be5e).

37. Footer drawn with too much bus resistance
=============================================

The first draw of the footer put its metal5 drain sheet over all five rows
(120 by 60 um), which the kit's deck refused (Slt.c.M5, metal5 wider than
30 um needs slits). The sheet became one strip a row. A count of the
current path from the kit's worst-case extraction values (103 mOhm/sq on
metal2 to metal5, 21 mOhm/sq on TopMetal1, 20 Ohm a via2 to via4 cut, 4 Ohm
a TopVia1 cut) then gave about 1.5 Ohm: single cuts at each tail row and
footer bus crossing, the strips joined only through metal4, and 15 VSS
verticals ending in one cut each on the VSS bar. The path now has a
TopMetal1 spine over the tail and the rows, a TopMetal1 strip over each
row, cut arrays at every crossing (four cuts a FOOT crossing, six a VSS
crossing, 18 at the bar) and 1 um tail buses. The same count gives about
0.35 Ohm from the tail sources to the footer drains and 0.29 Ohm from the
footer sources to the VSS bar, 0.64 Ohm in all, which is 3.5 mV at the
5.49 mA of ss_hot. With the device's 5.7 mV (bias bench) the footer drops
about 9.2 mV there, against 10 mV. The VSS port now sits on that bar
(TopMetal1 over metal5), which the assembly must strap along its length;
the bar's own length to the port's label adds up to 0.26 Ohm otherwise.

38. Oxide stress of MC at the mixed corner sf
=============================================

The stress bench at sf, 1.26 V, -20 C with bcs passives, code 0 and Vtune
at VDD, now at the crossings, read an MC Vgs of 1.603 V and 276 excess
lines with the footer in place (crossings run at 50a77e7's parent state).
MC's Vgs peaks when its gate, the other tank, is near its crest while its
source follows its own tank's trough, so it scales with the swing. The
reference device went from 7.2 to 7.5 um (two fingers, 1:57.6 of the tail),
which lowers the tail current by 4% and the peak to 1.564 V there and
1.547 V at fs with the same supply and temperature, with no excess line.
The model at ff_hot then read pn_tail_code0 -112.17 dBc/Hz against -112
(-112.4 before), so the current was not lowered further. The stress bench
now prints the peak Vgs, Vgd and Vds of each device kind of the core, and
the own rows stress_core_peak and stress_core_peak_stop hold them under
1.58 V.

The same bench with PD rising in RUN then read 1.622 V and 1152 excess
lines at sf_cold_high (1.597 V at fs_cold_high). AWAKE fell 4.6 to 6.7 ns
after PD, while VBSW was already low, and in that time the tails went on
driving MS gates that no longer limited the swing, so the tanks grew by
about 4%. A 32/0.13 um NMOS in place of 8/0.13 um in the AWAKE driver
brings the fall to 1.0 to 1.7 ns after PD (2.1 to 2.6 ns to 10%), and the
peak at sf_cold_high to 1.574 V with no excess line (crossings run at the
state of this note).

39. Internal enable tied to the EN pin
======================================

The bias block's internal enable (the AND of EN and not PD that opens the
follower sink branch) was a net named en, beside the port EN. ngspice
does not tell case apart, so the two were one node, and with PD high and EN
high the internal inverter's NMOS pulled the EN pin low through the bench's
1 kOhm. That current came from the EN driver, not from VDD, so the sleep
rows did not show it. The net is now named enable. A check of every
xschem netlist found no other net that differs from a port only in case.

40. Layout failures of the drawn periphery
==========================================

The follower's via2 pads on its gate bars came within 0.16 um of the column
metal2 (M2.b). The cut now sits on the bar with a metal3 pad only. In the
midrail, the kit's own gate via of a 0.5/0.13 um device failed M2.b and
V1.b against its drain and source metal2, so the small devices are drawn
with viagate 0 and a gate via of the script's own. 0.3 by 0.3 um via pads
failed minimum area (M2.d, M3.d) and became 0.3 by 0.5 um. The kit's head
vias on each rppd unit failed M2.d where a head is joined in metal1 only,
so the units are drawn with vias 0. A gate via came within 0.18 um of the
tap strip's metal1 (M1.b), and the tap moved down. Divider units at a
1.0 um pitch failed EXTB.b (EXTBlock spacing 0.31 um) and moved to 1.2 um.
The follower and bank bias schematics lacked lvs_ignore=open on their wire
loads, so their LVS netlists would not build. signoff extract refuses a
layout that does not match its schematic, so the two circuit faults
re-planted in the drawn bank bias and midrail carry the same slip in the
schematic, as a slip drawn from a wrong schematic would.

41. Extracted midrail five times slower to simulate
===================================================

With the drawn midrail, bank bias and follower in place of their
schematics, the main bench at tt took 10 min 35 s against 1 min 55 s with
the same three blocks on their schematics (`signoff sim` at 016a71d). The
midrail alone made the difference: its extraction holds 106 nets of
unconnected metal, one by the head of each divider unit, which only wiring
capacitors touch, and signoff ties each to ground through 1e15 Ohm, so the
matrix is ill-conditioned. The core has 32 such nets by the plate resistor
ends. modquad.fingers now folds each floating net into its neighbours, with
C_i C_j / C_total between every pair of them, which is exact for a node that
only capacitors touch, and drops folded pairs under 1 aF (0.16 fF in all in
the midrail). The main bench at tt then took 2 min 15 s with all four
blocks extracted, and the merged core keeps 96% of the wiring capacitance
that Magic finds.

42. CI run too long for a two-core machine
==========================================

A clean-clone CI run took 37 to 43 minutes on eight cores and about 575
CPU-minutes, which would be over two hours on a machine with two cores.
Most of it went into 2 ps transients of the whole circuit that ran on long
after their figure was decided. The start-up runs lasted 40 ns, although
the envelopes settle in about 14 ns at tt, and the steady-state runs 30 ns
for a fit window of 2 ns.

The step was checked first. The start-up deck at e5ae613 (tt, code 4,
+1 mV seeds, LO outputs saved) was run outside sign-off with a maximum
step of 1, 2 and 4 ps. The figures read from the records cut at 20 ns are
listed below, with the CPU time of each run per simulated nanosecond.

=======================  ==========  ==========  ==========
Figure at 20 ns          1 ps        2 ps        4 ps
=======================  ==========  ==========  ==========
Frequency (GHz)          5.29178     5.28665     5.28214
Tank lag (deg)           89.981      89.968      89.961
LO phase error (deg)     -0.0141     -0.0268     -0.0347
LO drive, I (V)          0.99806     0.99752     0.99732
Imbalance (dB)           -0.0162     -0.0169     -0.0178
Settling time (ns)       5.005       5.017       5.033
CPU per ns (s)           3.1         2.9         3.2
=======================  ==========  ==========  ==========

A 4 ps step saves nothing, because the truncation-error control of
ngspice keeps the mean step near 2.1 ps, and a run left to choose its own
step (maximum 50 ps) never started, since the integration damped the
tanks. The step stays at 2 ps. The differences between 2 ps and 1 ps are
taken as the tolerance for any figure that moves with the end of a run:
0.1% of frequency, 0.013 degree of lag and of LO phase error, 0.05% of LO
drive and 0.001 dB of imbalance.

The start-up deck (54c0848), the main deck (0c6528e) and the continued
start-up of the wake_start bench (1427933) now pause every nanosecond from
12 ns and end once the peak swing of each tank has moved by less than 0.3%
in each of the last two nanoseconds, at 40 ns or 30 ns at the latest. The
first check lies past the start-up overshoot of the slowest corner (ss_hot,
6.9 ns to 90%), whose flat top would pass the test. At tt every run ends at
14 ns. In the start-up record the final amplitude is then 0.13% below its
40 ns value, which moves the 90% crossing by less than the cycle alignment
of the envelope. The settling time moves by up to 15 ps with the end of
the record alone, because the envelope cycles are aligned to it, so that
alignment and not the step is the tolerance of that figure. The loops
also end when a paused run no longer advances, as after a failed step, so
that such a run fails at once and not at the time-out (61e9aec). One
start-up run at tt repeated its figures with that change.

The same test on steady.sp (0c6528e) failed the tolerance. The quadrature
error of a mismatch sample settles with the amplitude, which undershoots by
about 0.2% until 18 to 20 ns. Sample 21 of the phase run at tt read 0.644
degree at 14 ns, 0.681 at 16 ns, 0.709 at 20 ns, 0.711 at 22 ns and 0.712
at 24 and 30 ns (one 30 ns run cut at each time), and the LO drive at code 7
came out 0.13% low. steady.sp now ends at a fixed 24 ns with its record from
20 ns, for both the phase and the LO benches (0b2c353).

The tuning starts begin from a 100 mV seed with the bias on. A 12 ns start
at tt, code 7 and Vtune at 0 V had a flat envelope from 3 ns, and read
4.868635, 4.868567 and 4.868503 GHz with its record cut at 7, 8 and 12 ns.
The starts now end at 8 ns with the record from 5 ns (6004328). The same
cut of the model's free-running transients (16bd39c, model bench at tt and
code 4, 416 s with one deck at a time) read -113.46 dBc/Hz, -114.86 dBc/Hz
for pn_tail, -0.0015% frequency agreement and a phase sensitivity ratio of
1.0355, against -113.5, -114.9, +0.0018% and 1.041 before. The transistor
step response moved by 0.027 degree of its 5.1 degrees, more than the lag
tolerance, so the cut was taken back (145d3c0).

Each changed bench was run at tt with `signoff sim signoff/modquad.toml
BENCH --corner tt -j 1`, with the tuning and model benches set to one deck
at a time for the timing. The user CPU time before (e5ae613) and after is
given below. A time marked "est." is one measured run at e5ae613 times the
number of runs, or for wake_start the enable runs' folder times scaled to
40 ns. The lo run used lo.sp of 8480c20, which simulates exactly what
steady.sp does at 0b2c353.

=============  ==========  ===========  ==========  ===========
Bench          Runs at tt  Before (s)   After (s)   Commit
=============  ==========  ===========  ==========  ===========
startup        12          1572 est.    513         54c0848
main           1           116          61          0c6528e
phase          30          3150 est.    2478        0b2c353
lo             2           210          167         8480c20
wake_start     2           250 est.     102         1427933
tuning         8 decks     561          378         6004328
=============  ==========  ===========  ==========  ===========

The figures at tt before and after are listed below. The figures before
are those of the README's CI run at 25f3941, whose circuits and benches
equal e5ae613, except main, lo and tuning, which were rerun at e5ae613.
Every row stays met, and every change lies within the tolerance above.

==================================  ===============  ===============
Figure at tt                        Before           After
==================================  ===============  ===============
startup.settle_ns, worst            5.021            5.006
startup.lag_deg, 12 runs            89.97            89.963 to 89.971
startup.seed_mv, worst              0.8403           0.8403
main.freq_ghz                       5.2874           5.2859
main.lag_deg                        89.969           89.963
phase.error_deg, mean               -0.00609         -0.00615
phase.error_deg, sigma              0.3268           0.3272
phase.lag_deg, worst                90.71            90.712
phase.imbalance_db, sigma           0.03069          0.03073
lo.drive_i_vpk, code 7              0.9653           0.96517
lo.drive_q_vpk, code 7              0.9674           0.96728
lo.lag_deg, code 0 and 7            89.95, 89.967    89.95, 89.964
wake_start.settle_ns, +1 and -1 mV  5.021, 4.996     5.007, 4.994
wake_start.lag_deg                  89.97            89.968, 89.971
tuning.f_full_ghz                   4.8685           4.8686
tuning.f_min_ghz                    5.7987           5.7991
tuning.overlap_mhz                  120.29           120.3
tuning.lag_min_deg, lag_max_deg     89.911, 89.984   89.91, 89.983
==================================  ===============  ===============

Scaled by the runs of each bench in CI (four corners, 30 samples at tt,
and the negative seeds of wake_start at tt), these benches come to 227
CPU-minutes before and 120 after on this machine. Scaled by the same
ratios, the CI figures of about 190, 112, 47, 12 and 100 to 170 minutes for
startup, phase, lo, main and tuning become about 62, 88, 37, 6 and 67 to
115 minutes, and the whole CI run comes to about 350 CPU-minutes. That is
short of the 290 aimed at. The model bench, the run into PD of pd_stop and
pd_restart (PD at 20 ns) and the 24 ns of each phase sample are the
largest parts left.

43. Bias noise at ff_hot, code 0, over its row again
====================================================

The clean-clone CI run at 0e89726 read pn_tail_code0 -111.96 dBc/Hz at
ff_hot and code 0, against at most -112 (-112.4 at 46060a7). Against that
earlier run every bias-line term rose by about 0.5 dB: VBSW -118.0 to
-117.4, the varactor gates -120.9 to -120.4, the MS gates -119.9 to
-119.4, VVG -133.1 to -132.0 and the core's own term -116.9 to -116.7
dBc/Hz, with VTAIL about the same at -125.2. The line noise did not change
much, so the pushing rose. Two changes of this step act on it: the tail
current is 4% lower for the MC oxide margin (note 38), and the follower is
now extracted, with less wiring on the tank nodes than its estimate, which
moved code 4 from 5.283 to 5.314 GHz at tt. Which of the two carries the
rise was not run apart. The VBSW line's noise at 1 MHz (4.4 nV/rtHz) is
mostly a white floor of 3.4 nV/rtHz that the 15 pF VBSW filter does not
reach, so a larger filter capacitor would not lower it. No change has been
made yet, and the row stands in signoff/pending.

44. Drawn faults not reaching the simulated netlist
===================================================

The first clean-clone CI run of the drawn periphery (0e89726) reported
bank_bias_high_from_vdd and keeper_well_on_drain as missed: every run of
their rows stopped with "not an extraction of this cell". Each patch
carries its slip in the layout script and in the schematic, but the
fault's build remade only the merged extraction, so signoff compared the
slipped layout with the unpatched schematic netlist that modquad lists.
The builds now run make netlists first, and the next run (8579765) caught
both. The same run showed make deleting the blocks' GDS and LVS netlists
as intermediate files once its goal was built, which the block
configurations read afterwards; they are now marked secondary.

45. Power-up wait too short for a reference held below VDD
==========================================================

The datasheet asked for PD low 100 us after supply-on, from a power_up
bench that ran only the ideal 100 uA source with 1 MOhm across it and a
1 us ramp (87.6 us at ss_cold). That source lifts the IREF pin to 1.75 V
at ss_cold, 0.6 V above VDD. The tail fast path's PMOS, its gate at VDD,
then conducts from its drain side: a scratch copy of the ss_cold case with
a 0 V source in series read 62 pC through it in the first 10 us (peak
95 uA), which charges the 100 pF tail filter within about 4 us of the end
of the ramp. A reference that cannot rise above VDD, as a PMOS mirror's
output, leaves both filters to their 1 MOhm resistors. The bench now takes
such a source (held = 1) and the supply ramp (ramp) as parameters, and
make power-up runs both sources at 1 us, 10 us, 50 us and 1 ms at the four
corners (commit 19ed24b). The worst case, the held source with a 1 us ramp
at ss_cold, settles in 189.6 us from the end of the ramp (VTAIL 134.7 us).
The ideal source is worst at 10 us (174.8 us), and both track a 1 ms ramp.
Scratch runs of the same bench at ss_cold, both sources at 0.1, 2, 3, 5,
20, 100, 200 and 500 us and the ideal source at 6, 7, 8, 12 and 15 us,
found no longer case (at most 190.0 us, held source at 0.1 us). No
circuit was changed. The datasheet now asks for 200 us from the end of the
supply ramp and states the IREF source condition.

46. N+ active beyond the reach of a substrate tie
=================================================

The kit's latch-up rule LU.b allows at most 20 um from any part of N+
active in the p-well to a substrate tie. modquad.tie_reach, run on the
core drawn at 863625b, measured every part of its N+ active against the
contacted p+ ties and found 24 parts beyond the limit, the farthest at
21.73 um: the top 0.53 um of every MC finger, whose only tie ran under
the row, and the middles of the fourth and fifth tail rows, between the
ties under the tail and under the MS row. The kit's KLayout deck, run on
the same GDS with its latch-up table, reported none of them, because it
passes an N+ shape when any part of it lies within reach, and the
sign-off's DRC passed too. The MC row now has a second tie over it,
joined to VSS through its dummies like the one under it, and the tail tie
runs up both ends of the tail rows. That tie over the MC row added more
capacitance to ground on the B gate buses than on the A ones, and the IP
and QN trims grew by 0.17 and 0.12 um to even the tank nodes again. A
first cut joined the new tie to VSS with the outer dummy slot's metal4
strap carried up over the MC row instead. That strap screened the A gate
join from X1 and raised the gate-line spread from 0.20 to 0.34 fF, so the
tie is joined through the dummies' metal1. The farthest part is now
18.73 um from a tie, at the varactors' far ends (drawn layout, CI at
307428d), and make tie-reach checks every drawn block in make ci.
