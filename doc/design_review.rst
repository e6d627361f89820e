.. ----------------------------------------------------------------------------
.. design_review.rst
.. Review findings on the plan and their coverage
.. ----------------------------------------------------------------------------

===========================
modquad design review
===========================

1. First review of the plan
===========================

The plan was reviewed before any design work, by reviewers who had only the
specification and the plan and who worked by reading and arithmetic. The
table below gives each fault that they showed, how the plan was fixed, and
the sign-off row, test or run that now covers it. A finding whose covering
part is not built yet says so, and that part is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 36 14 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The quadrature sequence was derived with the wrong sign, so a design
       built from it could start with Q leading at ss_hot.
     - blocks the sequence rows
     - MC gate wiring given as a table, with the rule to swap the MC gate
       pairs of both cores and never the labels. The first transistor run
       did start with Q leading, and the pairs were swapped (doc/notes.rst,
       note 1).
     - startup_sequence at 4 corners with both signs on each tank;
       startup_sequence_adverse; phase_sequence_mismatch; function_quadrature
   * - R2
     - An .ic seed across the coil puts Q times the 1 mV into the tank.
     - makes start-up optimistic
     - Differential charge pulse from a bench current source at the enable
       edge, with no coil current, sized from the least tank capacitance.
     - own row startup_seed (startup.seed_mv at most 1 mV) at 4 corners
   * - R3
     - A fixed VBSW offset puts the tail in triode at ss_cold and keeps MS
       saturated, so the coupling vanishes.
     - blocks start-up and LO drive at ss_cold
     - VBSW from an MS copy stacked on a triode tail copy in the bias block.
     - bias bench (tail_margin_v, VBSW and tail current at 4 corners); main
       at ss_cold
   * - R4
     - The amplitude budget used the wrong factor and too high a Q.
     - blocks LO drive
     - Budgets at ss_hot, code 7. The tails were later raised to 5.9 mA for
       loop gain (doc/notes.rst, note 3).
     - lo_drive_i, lo_drive_q at codes 0 and 7, 4 corners
   * - R5
     - Coil coupling of 0.002 costs k Q/m of phase error.
     - blocks phase_error_mean
     - Coils two diameters apart, k = 2.5e-4 in every bench.
     - every bench uses inductor_ct_pair with kc = 2.5e-4 (tests/test_inductor.py
       checks the coupling); the model's error against k is not built yet
   * - R6
     - Fixed L and W sigmas make 0.13 um devices mismatch by 1.5%.
     - blocks phase_error_sigma
     - L of 0.2 um or more for MS and MC, 0.5 um for the varactor.
     - phase bench, 30 samples; the model's mismatch breakdown is not built
       yet
   * - R7
     - Model inputs read by device name fail on an extracted netlist.
     - blocks the model rows after layout
     - All model inputs at block ports.
     - not built yet (model)
   * - R8
     - Small-signal values miss the tan(theta)/(2Q) offset.
     - blocks model_freq_agreement
     - Theta from a one-core transient driven in quadrature.
     - not built yet (model)
   * - R9
     - A coil better than Q = 12 when cold eases three rows at ss_cold.
     - costs margin
     - Q = 12 at 27 C and below, rising loss only above 27 C.
     - tests/test_inductor.py at -20, 27 and 85 C
   * - R10
     - The tuning deck was the longest run of CI.
     - breaks the CI time aim
     - Short starts from a large seed.
     - CI wall time in the README; the starts run 8 ns and settle within
       3 ns at tt (doc/notes.rst, note 42)

2. Second review of the plan
============================

A second set of cases came from reading the plan and the specification,
without simulation. The table gives the outcome of each.

.. list-table::
   :header-rows: 1
   :widths: 4 36 14 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Seeds in phase or in antiphase never give the Q-leading mode a head
       start, so a start with Q leading is never tried.
     - could hide a reversed start
     - Starts whose Q seed leads the I seed by a quarter period (47 ps), both
       signs, at codes 4 and 7, at every corner.
     - own row startup_sequence_adverse
   * - 2
     - Tuning frequencies read before the oscillator has settled.
     - could pass a band edge that is missed when settled
     - modquad.iq refuses a record whose amplitude (3%) or frequency (0.3%)
       differs between the halves of its fit window; the tuning starts run
       8 ns from a 100 mV seed with the bias already on.
     - tuning rows; tests/test_iq.py (unsettled record)
   * - 3
     - A wrong sequence at the ends of the bank passes every row.
     - could swap I and Q in the radio
     - Lag is measured in every tuning and LO run and held to 45 to 135
       degrees, and the adverse start-up runs at code 7 as well.
     - own rows tuning_sequence_low, tuning_sequence_high, lo_sequence,
       startup_sequence_adverse
   * - 4
     - The phase-noise estimate leaves out tail and bias noise.
     - could pass -102 dBc/Hz while missing it
     - The model must add tail-current and VBSW noise from .noise with the
       bias block, times the frequency sensitivity from transients.
     - own row pn_tail (the bias noise terms); the model that adds them to
       the core's noise is not built yet, listed in signoff/pending
   * - 5
     - No configuration checks the layout or simulates the extracted core.
     - leaves the extracted rows unjudged
     - A kind analog configuration for qvco_core with DRC and LVS, and the
       extracted rows on its extracted netlist.
     - SIGNOFF PASS of the drawn core's configuration; every whole-circuit
       row of modquad.toml on the extracted core

3. Review of the first cut and of the plan for the drawn core
=============================================================

This review was held after the first transistor cut. S1 and S2 came from
runs of the cut at tt (a transient with the kit's safe-operating check on,
two pushing transients and a .noise run of the tail current). L1 to L5 came
from a reviewer who read only the specification and the changed plan. The
table gives each finding and the run or row that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 14 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The tank crest reaches 2.01 V at tt, and the off bank switches, MC,
       the varactor and the followers see up to 1.93 to 2.01 V between
       terminals, against the kit's 1.6 V for sg13_lv devices.
     - oxide reliability
     - Off switch plates biased from a mid-rail VPLATE in place of VDD, and
       the varactor gate AC-coupled and biased at VVG.
     - own row stress_oxide at every corner, codes 0 and 7, both ends of
       Vtune; the crossings run (doc/crossings.rst)
   * - S2
     - Flicker noise of the small mirror devices on the tail gate line gives
       about -87 dBc/Hz at 1 MHz as slow frequency modulation.
     - blocks phase_noise
     - Filtered tail gate line, kept charged while EN is low (section 4).
     - own row pn_tail at every corner
   * - L1
     - The winning mode sits below the LC resonance, so the model's frequency
       offset has the opposite sign to the one first planned.
     - blocks model_freq_agreement
     - f = f_LC (1 - tan(theta)/2Q), theta signed from a bench driven in the
       winning sequence.
     - not built yet (model), listed in signoff/pending
   * - L2
     - Capacitance between the I and Q nets is invisible to a check of each
       net's total, and 5 fF of D costs about 0.5 degree.
     - puts phase_error_mean at risk once extracted
     - Grounded shield between the coupling buses, crossings placed so that
       they cancel in D.
     - own rows tank_node_spread, gate_line_spread and coupling_d of the
       drawn core's configuration
   * - L3
     - An AC-coupled varactor keeps only part of its range, and overlap is
       lost at the wcs corners with too small a coupling capacitor.
     - blocks tuning_overlap at ss_cold and ss_hot
     - Coupling capacitor about ten times the varactor and a larger varactor
       (finding T4 below).
     - tuning_overlap at every corner on the extracted core, and at the
       crossings
   * - L4
     - An analog configuration was thought to need a locked limits file of its
       own name.
     - none
     - The locked corners-only file is included anyway.
     - the lock check of every sign-off run
   * - L5
     - The block diagram still showed the first MC gate wiring.
     - debug loop at LVS
     - Figure brought to the first cut.
     - LVS of the drawn core

4. Review of the changed plan for stress, bias noise and phase error
====================================================================

Before the changes of section 3 were built, one reviewer who had only the
specification and the changed plan worked cases through it, with small runs
of the kit's devices. The table gives each fault shown and its outcome.

.. list-table::
   :header-rows: 1
   :widths: 4 36 14 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A MOS capacitor on the filtered tail gate line leaks gate current
       through the 1 MOhm filter resistor and cuts the tail current by 12%
       at tt and 29% at ff_hot.
     - the mirror no longer sets the tail current
     - The filter capacitor is a cap_cmim (25 pF).
     - own row bias_tail_margin at every corner
   * - T2
     - A VBSW filter ahead of the enable switch shares its charge with the
       MS gate load at enable and drops VBSW by 0.1 to 0.17 V for tens of
       microseconds.
     - start-up rows read an amplitude that is still drooping
     - The filtered level drives an always-on buffer, and EN acts on a
       switch at the port.
     - start-up rows at every corner; enable time in the bias bench
   * - T3
     - The follower sinks stay on with EN low if only the tail line stays
       biased.
     - wrong standby current
     - EN pulls the follower sink line to VSS and cuts its feed.
     - standby current in the bias bench
   * - T4
     - An AC-coupled varactor gate biased near 0.6 VDD keeps only about 0.72
       of its range at ss_cold, which breaks the overlap.
     - blocks tuning_overlap at ss_cold
     - Coupling capacitor about twelve times the varactor, varactor grown to
       44 um.
     - tuning_overlap at every corner
   * - T5
     - The varactor gate bias noise is in no phase-noise figure.
     - model optimistic by about 2 dB
     - Taken into the bias noise bench (finding U4 below).
     - own row pn_tail
   * - T6
     - The tail's own channel noise alone is about -113.4 dBc/Hz with a
       100/0.5 tail, no margin to -112.
     - blocks pn_tail
     - Tail of 456/1 um at the same Vdsat.
     - own row pn_tail at every corner

5. Review of the bias block, bank bias and drawn core as built
===============================================================

The bias block, the moved bank bias and the drawn core were reviewed as a
second set of changes by one fresh reviewer with only the specification and
the changed plan, working by reading, arithmetic and small runs of the
kit's devices. The table gives each fault shown and its outcome.

.. list-table::
   :header-rows: 1
   :widths: 4 36 14 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - MC reached Vgs 1.72 V and Vgd 1.67 V at ff, 1.26 V, -20 C (tank
       crest 2.31 V), and no bias change helps, because drain and gate sit
       on two tanks centred on VDD.
     - oxide stress at a supported operating point
     - The swing came mostly from a mirror error: the tail had been redrawn
       in 28.5 um fingers against 3.6 um in the IREF diode and ran at
       8.4 mA. The tail is now 120 fingers of the diode's 3.6 um (doc/notes.rst,
       note 17).
     - stress_oxide at every corner on the extracted core; the crossings run
       (doc/crossings.rst)
   * - U2
     - One MOS device per finger in the extracted core makes each transient
       about twice as dear as planned.
     - CI time
     - The benches simulate the extracted core with its fingers merged per
       schematic device (modquad.fingers). A 30 ns main run at tt takes
       about 60 s against 28 s on the schematic, from the wiring capacitors.
     - CI wall time in the README
   * - U3
     - Per-finger devices draw mismatch once per finger where the schematic
       draws it once per instance, so the extracted phase sigma would read
       better for a netlisting reason.
     - extracted phase sigma not comparable
     - The merge gives each schematic instance its own fingers, so the
       extracted core draws mismatch as the schematic does. The tail is one
       schematic device of 120 fingers, as drawn.
     - phase_error_sigma on the extracted core; tests/test_fingers.py
   * - U4
     - The varactor gate bias noise (52 kOhm per gate, shared VVG tap) adds
       about -113.9 dBc/Hz at 1 MHz, outside every estimate.
     - model optimistic by 1 to 3 dB
     - Taken into the bias noise bench and its row, which then missed -112
       at ff_hot (-110.9). The gate resistors are now 1 MOhm rhigh, a gate
       pole near 50 kHz (doc/notes.rst, note 20).
     - own row pn_tail at codes 0 and 4, every corner
   * - U5
     - The always-on VBSW buffer is a feedback amplifier with no stability
       row, and a hand estimate put its margin near 45 degrees.
     - missing stability proof
     - Loop bench by double injection at EN low and high, and the pull-node
       capacitor raised from 1 pF to 3 pF.
     - own row vbsw_buffer_margin at every corner and the crossings
   * - U6
     - The tail gate line settles with about 32 us, so an enable soon after
       power-up starts the cores at a fraction of their current.
     - start-up holds only after the bias has settled
     - The power-up bench prints the settling time (166 to 427 us with the
       50 pF filter),
       and the datasheet states a minimum time from power-up to enable.
     - power_up bench at every corner, no row

6. Review of the model's plan
=============================

The plan of the model was reviewed after the drawn core had landed and
before the model was built, by one reviewer who had only the specification
and the plan with its model section. The reviewer worked the model's
equations by hand against the measured circuit. The table gives each fault
shown, how the plan was fixed, and the run or test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 14 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A one-core bench driven at a chosen frequency is locked to its
       source, so the angle between tank voltage and core current is the
       tank's own angle there, and f_LC (1 - tan(theta)/2Q) returns the
       drive frequency. In the drawn core the I core's MC gates are the Q
       tank nets, so there is no separate core to drive.
     - model_freq_agreement fails or proves nothing
     - theta comes from forced runs with the four tank ports held in exact
       quadrature, the .ac capacitance and loss currents taken out of each
       port's fundamental, the amplitude solved from the loss balance, and
       one iteration on the frequency.
     - model_freq_agreement at 4 corners against the free-running
       transient of the same bench; tests/test_model.py (synthetic tank)
   * - M2
     - The reason given for the sign of theta was wrong. With Q lagging,
       the current delivered into IP lags its voltage, so the tank runs
       inductive and the oscillation sits below resonance. Coded from the
       old words, theta takes the wrong sign and the model reads 8.3% high.
     - model_freq_agreement at every corner
     - theta is the angle by which the tank voltage leads the delivered
       current, positive below resonance.
     - tests/test_model.py (a synthetic tank detuned both ways);
       model_freq_agreement
   * - M3
     - One biased port admittance cannot split the tank loss from the
       core's negative conductance, and the coil's Q alone misses about
       24% of the loss at ss_hot (1.6% of frequency, 1.2 dB of tank noise).
     - uses most of the 2% budget; the sensitivity row would fail
     - A second .ac with EN low gives the passive core-side loss, and
       Q_L = w C_eff / (G_coil + G_core) wherever Q appears.
     - model_freq_agreement; model_phase_sensitivity at tt
   * - M4
     - Two locked tanks halve the noise only at resonance. Off resonance
       each core term rises by 1 + tan^2(theta), 3 dB at 45 degrees.
     - the stretch line could print as met when it is missed
     - Every core term is multiplied by 1 + tan^2(theta), and theta and
       the factor are printed.
     - phase_noise and phase_noise_code0 at 4 corners;
       tests/test_phase_noise.py
   * - M5
     - A fault on a model row reruns the model at four corners. With
       separate plus and minus runs for three lines and two codes this
       costs 32 to 48 core-minutes against about 32 of headroom.
     - CI past 30 minutes
     - One nominal transient a code serves every line and the frequency
       comparison, the pushing steps are one-sided and the transients
       short, and the fault is on the code-4 row only.
     - CI wall time of the clean-clone run, in the README

7. Review of the model as changed while building
================================================

Building the model changed its method in several places (doc/notes.rst,
notes 26 and 27): the forced run returns each tank's common mode through
its coil, C_eff takes its swing from a common-mode sweep with the varactor
gates following, the phase error is solved from four phasor equations
with device steps in copies of the extracted netlist, the pushing steps are
one-sided against a shared nominal run, and the MS gate resistors join the
bias noise. Before these changes were committed, one fresh reviewer who had
only the specification, the plan and the list of changes worked cases
through them by hand and with small runs of the kit's devices. The table
gives each fault shown and its outcome. The reviewer found the common-mode
return through the coils, the device sigma formula, the halving for the
locked tanks, the MS gate resistor term and the planted fault (caught by
about 4.7 dB at tt) sound.

.. list-table::
   :header-rows: 1
   :widths: 4 36 14 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - 1 + tan^2(theta) holds only while theta and C_eff stay put with
       amplitude. In general amplitude noise reaches the phase by
       r = (dB/dA)/(dG/dA) of the tank admittance, and a C_eff that rises
       with swing makes r differ from tan(theta).
     - core terms off by up to a few dB
     - r is taken from the centre span of forced runs and printed, and each
       core term is raised by the larger of 1 + tan^2(theta) and 1 + r^2.
       At tt, code 4, r is 0.42 against tan(theta) of 0.28.
     - phase_noise and phase_noise_code0 at 4 corners;
       tests/test_phase_noise.py
   * - V2
     - A conduction window centred near theta, weighted by sin(phi) and
       then raised by 1 + tan^2(theta), counts part of the device noise
       twice. The ISF off resonance is sin(phi) - r cos(phi).
     - MS and MC terms pessimistic by 2 to 7 dB; no false pass
     - Not changed. The estimate stays on the pessimistic side, and the
       datasheet says so.
     - datasheet, limitations
   * - V3
     - The length steps cannot stand in for the threshold draw (1.45 mV at
       36 x 0.2 um), whose effect on the drain current does not change
       sign across the window as the length effect does.
     - predicted sigma optimistic by up to 2x
     - Two more forced runs lower the gates of the I core's MS and MC
       groups by one threshold sigma through series sources in a copy of
       the netlist, and the four draws are added in quadrature. The MIM
       and varactor draws are still left out, about 5% of the sigma.
     - phase_sigma_deg beside the 30-sample run in the datasheet
   * - V4
     - The listed runs give no column for the I amplitude, so the four
       equations are singular as written.
     - model_phase_sensitivity
     - The I column is the derivative of the common-amplitude span less the
       Q-amplitude run. The row compares the step run with the nominal run
       of the same bench.
     - model_phase_sensitivity at tt; tests/test_model.py
   * - V5
     - A common-mode sweep is not the first-harmonic average of every
       capacitance (the Q core's MC gates, the varactor's coupling ratio
       over the swing, cut-off at the lowest points).
     - theta and the split of the offset; the frequency only to second
       order
     - Not changed. The frequency is unaffected to first order, and the
       split between C_eff and theta is printed as the model's own.
     - model_freq_agreement at 4 corners
   * - V6
     - A 1% settling tolerance is larger than the differences that the
       Jacobian and device runs resolve (0.2 to 0.3% of the admittance).
     - Jacobian and sigma accuracy
     - The tolerance is now 0.2%. The runs at tt drift by 0.01% across the
       window, about 3% of the smallest difference used.
     - tests/test_model.py (an unsettled record is refused)
   * - V7
     - Eight model runs and the fault's four reruns at code 4 cost about
       144 core-minutes, past the headroom.
     - CI time
     - The phase-error runs, the step transient and the tuning table run
       at tt and code 4 only, and the free-running transients are 12 ns.
       The clean-clone run at 8f33c2a took 41 min 43 s with both faults on
       the machine of this change, where the commit before the model took
       40 min 3 s, so the 30-minute aim is missed on that machine whether
       or not the model runs.
     - CI wall time of the clean-clone run, in the README
   * - V8
     - MS flicker moves the edges of the conduction window, which the
       cascode at the DC point hides. Estimated at -125 dBc/Hz.
     - a small term missing (under 0.5 dB)
     - Not added, and listed among the datasheet's limitations.
     - datasheet, limitations

8. Review of the plan for modes and the drawn periphery
=======================================================

After the specification was signed off, the plan gained sleep and wake,
the drawn periphery with the assembled macro, and a low-power mode. One
fresh reviewer read the specification, the whole plan with these new parts
and the netlists of the bias block, midrail, bank bias and follower, and
worked the cases by hand from the kit's resistor, capacitor and oxide
values. The plan was fixed before sleep and wake were built. The table
gives each fault shown and the run that covers it now. W3 and W5 belong to
later steps of the plan: W5 to the drawn periphery and the assembled
macro, whose whole-circuit rows will run on the extracted assembly, and W3
to the low-power mode.

.. list-table::
   :header-rows: 1
   :widths: 4 36 14 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A switch across the 1 MOhm VTAIL filter lands VTAIL on the IREF
       diode, but the settled VTAIL sits 7 to 10 mV lower at ff_hot (about
       10 nA of tail gate leakage through RF) and relaxes with 78 us.
     - wake_time unmeetable at ff_hot
     - The reference device's gate sits on VTAIL and RF inside its loop,
       so the leakage lifts only the IREF pin. A 20 pF gate capacitor on
       the pin keeps the reference noise at 1 MHz where the diode had it.
       With a fast path across RF for the first microseconds, VTAIL is in
       its 0.5 mV band about 2 us after PD low.
     - wake_time and vtail_loop_margin at 4 corners; pn_tail and
       pn_tail_code0 at 4 corners
   * - W2
     - The wake rows watched nodes that do not set the frequency: EN low
       holds VBSW at VSS, and the varactor gates behind 1 MOhm and 3.3 pF
       need about 17 us from 0 V.
     - wake_time passes while the frequency still moves
     - The wake bench watches VTAIL, the buffer output with EN low, VBSW
       with EN high under the MS gate networks, the four varactor gates on
       the extracted core and VPLATE. A keeper holds VVG through sleep
       behind a switch, so the gates need no fast path inside the drawn
       core.
     - wake_time at 4 corners; planted fault keeper_well_on_drain
   * - W3
     - A low-power mode that lowers VTAIL moves both tails and the VBSW
       buffer through the filters, so whole-circuit runs of CI length would
       not see the mode.
     - LP rows would pass untested
     - The low-power mode comes after the drawn IP. Every LP edge is then a
       wake event, and its rows start from the bias block's end points.
     - the LP rows, when the mode is built
   * - W4
     - The 150,000 um2 area aim needs a denser VTAIL filter than MIM. The
       thick-oxide gate is depleted at this gate voltage, and an LV gate
       leaks through RF.
     - area aim missed, or ff_hot rows fail with a MOS filter
     - The filter stays 100 pF of MIM (67,300 um2). An LV NMOS gate gives
       10.5 to 12.1 fF/um2 between 0.45 and 0.6 V (scratch .ac of a
       10/10 um device at the four corners) and leaks about 18 pA/um2 at
       ff_hot, so 100 pF would leak 150 nA. Its shot noise exceeds the
       thermal noise current of RF and would add about 4 dB to the VTAIL
       term, where pn_tail_code0 at ff_hot holds 0.3 dB of margin.
     - pn_tail_code0 at ff_hot; the area section of the datasheet
   * - W5
     - With only the leaves listed, no whole-circuit row sees the wiring of
       the assembly (15 to 30 fF on each LO line, the tank taps to the
       followers).
     - LO drive and phase_error_mean unverified on the drawn IP
     - The assembled macro takes the place of its leaves in the sign-off
       configuration once it is drawn, with symmetry rows on the assembly.
     - every whole-circuit row on the extracted assembly, when it is drawn

9. Review of sleep and wake as built
====================================

Sleep and wake changed the architecture beyond the plan: a reference loop
in place of the IREF diode, a wake timer with fast paths, a keeper and a
switch on VVG, and a new line AWAKE from the bias block to a foot under
each follower sink. One fresh reviewer who had only the specification and
the changed plan worked cases through it by hand and with small runs of
the kit's devices, before this step landed. The table gives each fault
shown and its outcome. The reviewer's own runs are not part of the
project.

.. list-table::
   :header-rows: 1
   :widths: 4 36 14 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Supply-on with PD high: the keeper, at 0.1 to 60 nA, cannot charge
       the four varactor gates from 0 V, and a wake soon after takes 10 to
       26 us.
     - breaks wake_time in that sequence
     - Not changed in the circuit. A fast path for the gates would sit in
       the drawn core. The datasheet requires PD low for 200 us after the
       supply ramp, before the first EN and the first sleep, and the wake
       time is stated for a sleep entered from READY or RUN.
     - datasheet, modes section and limitations; power_up bench, both
       reference sources, ramps of 1 us to 1 ms (note 45)
   * - R2
     - At ff_hot the periphery alone drew 1.1 uA in sleep, so the open
       sleep row was not only the cores' leakage.
     - breaks sleep_current
     - A drain current list found the VBSW buffer sink (465 nA, drain held
       at VDD). It and its 1:12 shift copy now have feet, and the midrail
       switch is longer. The periphery draws 0.51 uA and the cores 3.2 uA.
       The row stays open at ff_hot with three attempts recorded.
     - sleep bench at 4 corners; doc/notes.rst, note 31; signoff/pending
   * - R3
     - With EN already high when PD falls, the cores cannot start within
       30 ns of that edge, and a continuation from quiet node voltages
       carries no tank imbalance.
     - verification gap on the start-up row
     - The start-up row is stated for an EN edge with the lines settled,
       and EN may come 10 us after PD low. The mode benches inject a
       1 mV seed of each sign at tt and of one sign at the other corners
       when the oscillating phase begins.
     - wake_start, pd_restart and their negative-seed rows
   * - R4
     - An IREF later than about 1.1 us finds the fast paths open again.
       A scratch copy of the wake bench with IREF 1 us late read 49 us at
       ff_hot.
     - wake_time at risk
     - The timer capacitor is drawn down by a copy of IREF, so the fast
       paths run for about 3 us after IREF arrives. The same scratch run
       reads 5.0 us.
     - wake_time at 4 corners; doc/notes.rst, note 35
   * - R5
     - A restart bench at 2 ps from the PD edge costs minutes for every
       microsecond simulated.
     - CI time
     - The mode benches run the quiet parts at a coarse step and only the
       oscillating parts at 2 ps.
     - CI wall time in the README

10. Review of the plan for the cores' sleep footer and the drawn periphery
==========================================================================

After sleep and wake were built, the plan gained a footer under each
core's tail and the drawing of the follower, bank bias and midrail, with
the bias block and the assembled macro after them. One fresh reviewer read
the specification, the whole plan, the netlists as built, the benches, the
notes and the drawn core's script, and worked the cases by hand from the
kit's model cards. The plan was fixed before this step was built. V1 and V4
are covered in full only by the step that draws the bias block and the
assembly, which is still to come.

.. list-table::
   :header-rows: 1
   :widths: 4 36 14 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - With the assembly listed in place of its leaves, signoff's flat
       extraction leaves no bias or midrail subcircuit for the model's line
       sources, and the wake and stress probes name nets that no longer
       exist.
     - the model bench stops at every corner
     - modquad keeps listing the leaves, each with its layout once drawn,
       and the assembly is judged in its own configuration. A test resolves
       every bench probe and builds the model's line netlists on the
       netlist that signoff simulates.
     - tests/test_probes.py on the drawn follower, bank bias, midrail and
       core; in full once the bias block and the assembly are drawn
   * - V2
     - A circuit fault that patches a drawn block's schematic changes only
       its LVS reference, so every such fault would be reported missed.
     - faults lost as the periphery is drawn
     - bank_bias_high_from_vdd and keeper_well_on_drain are re-planted as
       slips of the layout scripts, rebuilt by extraction. Because signoff
       extract refuses a layout that does not match its schematic, each
       patch carries the same slip in the schematic.
     - the faults of signoff/modquad.toml (stress_oxide, wake_time) and of
       signoff/bank_bias.toml
   * - V3
     - A footer sized at ss_cold drops about 15 mV at ss_hot, the drop lies
       between the tail's source and the reference device's, and the tail
       margin read from VSS counts it as margin.
     - amplitude, LO drive and start-up at ss_hot
     - The footer is sized at ss_hot, 1.14 V, with its buses counted (9.2 mV
       there with worst-case wiring, note 37). Scaled footer copies sit
       under the reference device and the replica's tail copy, and
       bias_tail_margin reads the tail's drain against its own source.
     - bias_tail_margin and the lo rows at 4 corners; the footer drop in
       the bias bench
   * - V4
     - The drawn core and the bias block's MIM already exceed the
       150,000 um2 area aim before followers, straps and footers.
     - area goal missed
     - The filters shrink when the bias block is drawn (R up 16 times and C
       down 4 times, or an accumulation-mode varicap under the MIM). Not
       built in this step. The footers grew the drawn core from 101,760 to
       136,530 um2.
     - qvco_ip.area_um2 goal, when the assembly is drawn
   * - V5
     - CI took 37 to 43 minutes against the 30-minute aim, and the plan adds
       configurations, a layout fault and rebuilds for the re-planted
       faults. Unmerged periphery fingers would slow every transient.
     - CI time on two cores past two hours
     - Transients end once their figure is decided, steps are chosen by
       convergence runs, and the periphery's fingers are merged per
       schematic device like the core's.
     - CI time and CPU time of each clean-clone run, in the README
