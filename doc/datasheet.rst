.. ----------------------------------------------------------------------------
.. datasheet.rst
.. modquad, 5.3 GHz quadrature LC VCO on IHP SG13G2
.. ----------------------------------------------------------------------------

=======================================================
modquad, 5.3 GHz quadrature LC VCO on IHP SG13G2
=======================================================

1. Description
==============

modquad is a quadrature LC VCO for the zero-IF transceiver of a
transmitted-reference pulse-cluster UWB radio. It covers 5.10 to 5.51 GHz at
every corner with a 3-bit capacitor bank and a MOS varactor, and it drives
the I and Q LO ports of the up-conversion mixer through four source
followers. The radio has no polyphase filter and no divider, so its image
rejection rests on the untrimmed quadrature phase error of this block.

Two NMOS cross-coupled cores are joined by top-series coupling. In each
half-circuit a coupling transistor (MC) sits above the switching transistor
(MS), and its gate is driven from the other core. The stack conducts only
while both gates are high, so the coupling can be made strong without the
phase-noise cost of parallel coupling. The MS gates are AC-coupled from the
opposite tank node and biased at VBSW below the supply, which keeps both
stacked devices in headroom at 1.14 V. Q lags I by a quarter period, and the
oscillation sits a few percent below the tank resonance, because the core's
current lags the tank voltage by the coupling phase theta.

A power-down input PD puts the whole IP to sleep between bursts, and a
self-timed wake brings every frequency-setting line back into its band
within a few microseconds of PD low, with nothing from outside but IREF.

The cores, banks and varactors form the drawn core (qvco_core), which is
laid out in Magic and simulated from its extracted netlist. The bias block,
the bank bias, the midrail divider and the followers are schematics. The
tank inductors are off-core centre-tapped coils with their centre taps on
VDD.

::

   VDD ─┬── L_I centre tap                    L_Q centre tap ──┬─ VDD
        IP ─────┬───── IN                     QP ─────┬───── QN
        │  cap_bank, varactor                 cap_bank, varactor  │
        │  core I: MC(IP)←QN  MC(IN)←QP       core Q: MC(QP)←IP  MC(QN)←IN
        │  MS gates AC-coupled, at VBSW       MS gates AC-coupled, at VBSW
        │  tail I ← VTAIL                     tail Q ← VTAIL      │
        └─ follower IP, IN → LO port I        LO port Q ← follower QP, QN ─┘
   bias: IREF (100 uA) → reference loop → filtered VTAIL; replica → filtered, buffered VBSW,
         switched by EN; PD → sleep, wake timer and fast paths, AWAKE → follower feet
   midrail: VVG (varactor gates, keeper in sleep), VPLATE → bank_bias → P2..P0 (off-plate bias)

2. Ports
========

The top level qvco has the ports in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.14 to 1.26 V
   * - PD
     - input
     - CMOS level. High puts the IP to sleep and overrides EN: every branch
       is off and VTAIL, VBSW and the VBSW buffer output are pulled to
       VSS. Low wakes the IP by itself (section 5).
   * - EN
     - input
     - CMOS level, acts while PD is low. High runs the VCO. Low pulls VBSW
       and the follower sink line to VSS and keeps IREF, the tail gate line
       and its filter biased (READY).
   * - IREF
     - input
     - 100 uA reference current sunk by the IP, zero while PD is high
   * - B2, B1, B0
     - input
     - bank code, binary, high switches a capacitor in, code 0 is the
       highest frequency
   * - VTUNE
     - input
     - varactor control, 0 V (most capacitance) to VDD (least)
   * - LOIP, LOIN, LOQP, LOQN
     - output
     - follower outputs, each pair into one mixer LO port
   * - IP, IN, QP, QN
     - inout
     - tank nodes, to the off-core coils whose centre taps go to VDD

3. Operating conditions
=======================

Every figure of this datasheet holds over the conditions in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Corners simulated
   * - Supply VDD
     - 1.14 to 1.26 V
     - 1.14, 1.20, 1.26 V
   * - Temperature
     - -20 to 85 C
     - -20, 27, 85 C
   * - IREF
     - 100 uA, from a source that stays below VDD
     - 100 uA with 1 MOhm in parallel, and at power-up also a source held
       below VDD (section 5)
   * - Bank code
     - 0 to 7
     - every code in the tuning rows
   * - VTUNE
     - 0 V to VDD
     - both ends in the tuning rows, VDD/2 elsewhere
   * - Tank coil
     - 1.2 nH differential, Q = 12 at 5.3 GHz
     - coupling 2.5e-4 between the two coils

The corners are tt (1.20 V, 27 C), ss_cold (1.14 V, -20 C), ss_hot (1.14 V,
85 C) and ff_hot (1.26 V, 85 C), with the kit's wcs passives at ss and bcs
at ff.

4. Electrical characteristics
=============================

The table below gives every row of the specification and every own row of
the project, with the least and greatest value over the corners, the rows'
conditions and the mismatch samples, the median at tt and the limit. It is
generated by scripts/datasheet_tables.py from the values of the sign-off
run named in its last column (``make datasheet-plots``). The source column
says whether a figure comes from the drawn blocks extracted (the core,
midrail, bank bias and followers, with the bias block on its schematic),
from a block schematic, or from the model. Stretch rows are marked, and they gate
nothing.

.. include:: characteristics.rst

A band code chosen at one end of the temperature range cannot be relied on
to hold its frequency at the other (at ss and 1.14 V the frequency at a
fixed code and Vtune falls by 42 to 100 MHz from -20 to 85 C, against 172
to 279 MHz of Vtune range per code, tuning bench at both ends of Vtune,
extracted blocks, CI at 6508967), so the code must be chosen at the
operating temperature and chosen again after a large temperature change,
for example at each wake.

5. Modes, sleep and wake
========================

PD and EN set the state of the IP as in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 70

   * - State
     - PD
     - EN
     - Condition
   * - SLEEP
     - 1
     - x
     - Every branch off, the midrail divider too. VTAIL, VBSW and the VBSW
       buffer output at VSS, the cores' tails and the follower sinks footed
       off through AWAKE, VVG held by a keeper of tens of nA.
   * - READY
     - 0
     - 0
     - Reference loop, tail gate line, VBSW replica and buffer and midrail
       on, cores off (VBSW at VSS), follower sink line off.
   * - RUN
     - 0
     - 1
     - Oscillating. Every row of the specification holds.

Wake is self-timed. When PD falls, fast paths close across the 1 MOhm tail
gate filter resistor and the 1 MOhm VBSW buffer filter resistor, and a
timer in the bias block opens them again: a 2 pF capacitor, charged to VDD
in sleep, is drawn down by a 1:245 copy of the reference current, so the
fast paths stay closed for about 3 us after IREF arrives, however late it
comes. The
reference device's gate sits on the filtered tail gate line, with the
filter resistor inside its loop, so the tails' gate leakage lifts only the
IREF pin and the line lands on its settled value when the fast path opens.
The loop's phase margin is an own row (section 4). A thick-oxide footer
under each core's tail (7,200/0.45 um) is held on by AWAKE in READY and
RUN, where it drops 3.5 to 5.7 mV with its share of the core's current
(bias bench on the core and bias schematics, CI at 8579765), and opens in SLEEP, which cuts the subthreshold path from the
tanks through MC, MS and the tail. Scaled copies of it sit under the
reference device and the VBSW replica, so the tails keep their current.
AWAKE falls 1.0 to 1.7 ns after PD rises and rises 2.6 to 3.9 ns after PD
falls (50% points, scratch runs of the bias block with both footers at
315000e), so the footers cut the tails before the tanks can grow when PD
rises in RUN. The midrail closes its
VVG switch about 250 ns after the divider has settled, and the keeper has
held VVG and the varactor gates near their running level through sleep,
so the gates need no fast path inside the drawn core. The fast paths are
off in RUN, and the model bench simulates them as built.

The generated tables below come from the sign-off run that they name. The
supply current is read from a transient 35 to 40 us after PD rises, from
the whole circuit with its coils and LO ports, with EN low and with EN
high, and the READY current before PD rises. The wake bench holds the tank
ports at VDD, so that the cores cannot oscillate and the run can take a
coarse step, and loads every line as in the IP. A node is in its band from
the last sample outside it, about its mean over the last 10 us of a 120 us
run: VTAIL within 0.5 mV (about 1 MHz through the pushing), the other lines
within 2 mV. The enable step is VTAIL 40 ns after the EN edge against its
settled value, and the reference loop removes it within a few
microseconds.

The power_up bench ramps VDD and IREF together from zero over 1 us, 10 us,
50 us or 1 ms, with PD and EN low, from two reference sources. One is the
ideal source of section 3. The other is held below VDD, its current falling
linearly to zero over the last 0.2 V, as a PMOS mirror's output does. The
timer starts empty at power-up, so it closes neither fast path, and both
filters charge through their 1 MOhm resistors. The ideal source lifts the
IREF pin to as much as 1.75 V, 0.6 V above VDD, which turns the tail fast
path's PMOS on from its drain side and charges the tail filter within about
6 us of the end of a 1 us ramp (power-up table below, schematic blocks).
That pin voltage also lies across the MOS
capacitor on IREF, beyond the kit's 1.6 V. A source held below VDD does
neither, and the tail filter then settles through its resistor alone.

.. include:: mode_tables.rst

EN may be asserted 10 us after PD low at every corner. The wake_start bench
gives EN exactly then, and meets the start-up rows (section 4). If EN is
already high when PD falls, the cores start by themselves as the tail and
VBSW lines come up, and reach 90% of their running amplitude under 1 us
after PD low with Q lagging I. That figure is for a 1 us PD pulse in RUN
(pd_restart bench), with 1 mV seeds given to the tanks once the lines are
within 2% of their settled values. A restart after a long sleep, from the
tanks' own noise, takes longer. The 30 ns start-up time applies only to an
EN edge with the lines settled.

After supply-on, PD must stay low for 200 us from the end of the supply
ramp, with IREF rising with VDD, before the first EN and before the first
sleep. That wait covers supply ramps of 1 us to 1 ms with either reference
source at every corner. The longest case, the source held below VDD with a
1 us ramp at ss_cold, settles in 190 us (power-up table above). An EN
given earlier starts the cores with VTAIL and the VBSW buffer output away
from their settled values. The four varactor gates, which start from 0 V
behind 1 MOhm and 3.3 pF, settle well within the wait (about 25 us to
within 2 mV, an estimate from six time constants), and the keeper can hold
them through sleep but not charge them.

6. Model
========

The model (modquad/model.py, run as the model bench) predicts frequency
against code and Vtune, the quadrature error against tank and device
mismatch and coil coupling, and phase noise. Every input comes from
simulations of the project's own blocks at the same corner in the same run,
with the drawn core extracted, and no figure is typed in from another run.

The coil model is simulated alone at the corner and fitted to a series
R-L with end capacitance. An .ac of the tank ports at the DC point with EN
high gives the tank capacitance, and one with EN low gives the passive
core-side loss, so that Q_L = w C_eff / (G_coil + G_core). The swing's
effect on the capacitance is the first-harmonic average of a tank node's
C(V), from .ac runs at eleven DC levels across the swing, with the varactor
gates moved by their own coupling ratio. The coupling phase theta, by which
the tank voltage leads the current that the core delivers, comes from
forced runs: both tanks are driven in exact quadrature with Q lagging, their
common mode returning through the coils, and the .ac capacitance and loss
currents are taken out of each port's fundamental. The amplitude at which
the delivered conductance balances the tank loss is solved, and then
f = f_LC (1 - tan(theta) / 2 Q_L). One iteration on the frequency follows.
The free-running transient of the same bench serves only the comparison.

The tables below are generated by scripts/datasheet_model.py from the model
bench of the run that they name. The frequency model stays within 0.12% of
the transistors at both codes and every corner, against the 2% of
model_freq_agreement. At tt and code 4 the oscillation sits 3.68%
below the DC-point resonance. The model puts 2.25% of that on the
swing's extra capacitance and 1.43% on theta.

.. include:: model_tables.rst

The quadrature error comes from the coupled-oscillator phasor equations,
four real equations in the frequency, the error and the two amplitudes,
whose derivatives are taken from forced runs with Q lagging 2 degrees more
and with the Q amplitude 3% higher. The device terms step the I core's MS
or MC instances by one of the kit's own per-instance sigmas (length 2 nm,
threshold 3.9 mV/sqrt(W L)) in a copy of the extracted netlist. Each of the
sixteen instances of a kind draws alone, so the predicted sigma is the
group's error times sqrt(2N)/N. The own row model_phase_sensitivity checks
the model against a free-running transient with a bench capacitor of 1% of
the tank capacitance across IP and IN.

The tuning curves below overlay the model's f(code, Vtune) on the tuning
bench's points. The model takes the DC-point capacitance of every code and
Vtune level, with the swing correction and theta of code 4. Against the
tuning bench at tt it sits 1.7 to 1.8% low at Vtune 0 and 0.6 to 1.1% low
at VDD, because the varactor's large-signal capacitance there differs from
that of code 4 at VDD/2, where the model meets the transistors within
0.01%.

.. image:: tuning_curves.png

The histogram below sets the 30-sample phase error of the extracted core
beside the model's predicted sigma.

.. image:: phase_error_histogram.png

7. Phase noise
==============

The phase noise is an estimate from .noise densities, because ngspice has
no periodic noise analysis and its devices are silent in transient. It is
the power sum of the core's own terms and the bias-line terms, each given in
the tables of section 6. The core's own terms are the tank loss, the MS and
MC channel noise (white density near f0 at the DC point, weighted over the
cycle by the conduction that the forced run shows and by the tank's impulse
sensitivity) and the tail noise near 2 f0 commutated by the pair. Each is
formed for one tank, halved for the two locked tanks, and raised by the
larger of 1 + tan^2(theta) and 1 + r^2, where r is the change of tank
susceptance over that of conductance with amplitude, from the forced runs.
The bias-line terms are the noise of VTAIL, VBSW and VVG, of the varactor
and MS gate resistors and of the core's own low-frequency current, each as
slow FM through the pushing that one step of its line gives against the
nominal transient.

The plot below gives each term and the total against offset at the worst
corner, on the 1/f^2 slope of each term's value at 1 MHz.

.. image:: phase_noise.png

8. Image rejection
==================

The radio makes its image rejection from the LO's quadrature alone. With an
amplitude ratio g and a phase error phi between I and Q, the image
rejection ratio is (1 + 2 g cos(phi) + g^2) / (1 - 2 g cos(phi) + g^2)
(B. Razavi, RF Microelectronics, second edition, section on image-reject
receivers). The table below evaluates it for the 30-sample sigmas of the
extracted blocks at tt (CI at 307428d), taken together at one, two and three
sigma.

.. list-table::
   :header-rows: 1

   * - Case
     - Phase error (deg)
     - Amplitude imbalance (dB)
     - Image rejection (dB)
   * - one sigma
     - 0.38
     - 0.030
     - 48.5
   * - two sigma
     - 0.76
     - 0.061
     - 42.5
   * - three sigma
     - 1.15
     - 0.091
     - 38.9

9. Start-up
===========

The plot below shows one start-up of the extracted core at tt, from the EN
edge with a 1 mV seed on each tank. The start-up rows hold every sign of
seed at every corner, and a start whose Q seed leads.

.. image:: startup.png

10. Area
========

Four blocks are drawn, each by its own Magic script, and the areas below
are those that `signoff run` prints for each drawn cell (CELL.area_um2,
extracted layout, in the CI run of section 4). The drawn core grew from
101,760 to 136,530 um2 with the two sleep footers, which sit under the
bank's plate resistors below the tails (note 36). The plot below is made
from the core's GDS by scripts/layout_png.py.

.. image:: qvco_core_layout.png

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Source
   * - qvco_core (both cores, banks, varactors and footers)
     - 136,530
     - drawn, layout/qvco_core.tcl
   * - midrail
     - 7,149
     - drawn, layout/midrail.tcl
   * - follower, each of four
     - 207
     - drawn, layout/follower.tcl
   * - bank_bias
     - 44
     - drawn, layout/bank_bias.tcl
   * - bias
     - about 111,000
     - estimated, not drawn

The bias block is estimated from the device areas of its schematic netlist
(build/xschem/bias.spice at the commit of the run in section 4), with 30%
added for spacing and wiring. Its MIM is 82,330 um2: the VTAIL filter
67,280 um2, the VBSW filter 10,090 um2 and the wake timer 1,330 um2, with a
2,440 um2 LV NMOS gate on the reference pin. The VTAIL filter stays 100 pF
of MIM. An LV NMOS gate would take a tenth of the area, but at ff_hot it
leaks about 18 pA/um2, and the shot noise of 150 nA through the filter
would add about 4 dB to the VTAIL term of the bias noise
(doc/design_review.rst, W4). The drawn blocks and the estimate come to
about 256,000 um2 without the coils and before the assembly's own wiring.
This total is an estimate, not a drawn figure.

Every part of the N+ active outside NWell in the drawn blocks lies within
20 um of a contacted substrate tie, the kit's latch-up rule LU.b, as
``make tie-reach`` measures it on each block's GDS (drawn layout, CI at
307428d): qvco_core 18.73 um, at the varactors' far ends from the tie over
the bank switches, follower 10.54 um, midrail 6.75 um and bank_bias
1.21 um. In the core each MC row has a tie under it and one over it, each
MS row a tie under it, and each tail's tie runs under its eight rows and up
both ends of them.

11. Device stress
=================

The kit states a safe-operating limit of 1.6 V for every terminal pair of
its sg13_lv devices. The stress bench runs steady oscillation with the
PSP model's check on, at codes 0 and 7 and both ends of Vtune, and once
more while PD rises in RUN and the footers open under the ringing tanks
(code 0, Vtune at VDD, 6 ns from the PD edge). It counts the excesses and
prints the largest |Vgs|, |Vgd| and |Vds| of the core's MC, MS, tail and
footer devices (extracted blocks, CI at 8579765). No Vgs, Vgd or Vds excess
is reported at any corner. The table below gives the largest core device
voltage of each corner, which is MC's Vgs at code 0 with Vtune at VDD, or
VDD itself on a footer's gate where that is larger. The own rows
stress_core_peak and stress_core_peak_stop hold it under 1.58 V, and the
mixed-process crossings reach 1.563 V steady and 1.574 V as PD rises
(doc/crossings.rst, section 6).

.. list-table::
   :header-rows: 1

   * - Corner
     - Steady (V)
     - PD rising in RUN (V)
     - Worst Vgb (V)
     - Worst Vdb (V)
   * - tt
     - 1.47
     - 1.48
     - 2.15
     - 2.14
   * - ss_cold
     - 1.49
     - 1.50
     - 2.10
     - 2.09
   * - ss_hot
     - 1.28
     - 1.29
     - 1.94
     - 1.93
   * - ff_hot
     - 1.29
     - 1.32
     - 2.11
     - 2.11

The junction and body terms in the last two columns do exceed 1.6 V. Every
one sits on a device with a terminal on a tank node, whose mean is VDD
because the coil centre taps go to VDD, so its crest lies about 0.9 V above
VDD whatever the device's own bias. These terms are accepted. Vdb is the
reverse bias of the MC drain junction to the substrate and puts no field
across the gate oxide. Vgb of MC, MS and the followers exceeds 1.6 V only
while their channels are inverted, so the oxide then carries Vgs and Vgd,
which stay within 1.6 V, and the remainder falls across the depletion
layer under the channel. The footers are thick-oxide devices; their drain
reaches 0.33 V at most when they open, and their gate sees VDD.

12. Limitations
===============

- The phase noise is an estimate from .noise densities at the DC operating
  point, not a periodic noise analysis. The ISF weighting of the MS and MC
  terms and the factor for operation off resonance are both applied, which
  counts part of the device noise twice and leaves the estimate on the
  pessimistic side. Flicker of MS moving the edges of the conduction window
  is not counted (about -125 dBc/Hz by hand).
- The core's noise densities are those of the I core, and the Q core is
  taken as its mirror image.
- The phase-error sigma rests on the kit's per-instance length, width and
  threshold draws over the four MS and four MC instances of each half. The
  kit draws a MOS instance's length and width once, so the sigma depends on
  how the devices are split into instances. The MIM and varactor draws are
  left out of the model's prediction.
- The tuning curves of the model use the swing correction and theta of
  code 4 at every code and Vtune.
- The wake time holds for a sleep entered from READY or RUN at least
  200 us after the end of the supply ramp (ramps of 1 us to 1 ms, section
  5). A late IREF delays the wake by about its own delay (IREF 1 us late
  at ff_hot: 5.0 us, a scratch copy of the wake bench on the extracted
  core at 5109c38).
- The bias block is a schematic and the coils are models, so the bias
  block's area is an estimate and no row yet runs on the assembled macro.
  The VSS port of the drawn core sits on a bar under the footers, which the
  assembly must strap along its length (note 37).
