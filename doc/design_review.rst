Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation, against the
specification, the architecture and the locked rows. A second review of the plan added three cases
(R1 to R3 below). Each finding is kept here with the run that covers it. Runs named as
``bench@corner`` are ``signoff sim signoff/ambro.toml BENCH --corner CORNER`` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - Comparator kickback moves the 150 kOhm fixed tap by about 1 V, so every strobe reads high and
       the search ends at code 0.
     - fatal
     - Weak-inversion HV PMOS preamp, on only while searching, ahead of the StrongARM; 2 pF on the
       fixed tap and on vref.
     - Bench ``comparator`` with the 10 kOhm and 150 kOhm source networks, 0.25 mV steps both ways
       (rows ``cmp_trip_up``, ``cmp_trip_down``); row ``code_nominal``.
   * - 2
     - Fixed tap on the wrong side of the code-16 tap, so the floor search lands 0.4% low.
     - serious
     - Fixed tap at ratio 0.4990, one unit toward ground, trip at 1.2024 V.
     - Rows ``code_nominal`` (code 16 at tt) and ``trim_half_step`` (within 0.2% at tt). Case
       ``nominal`` of the controller's bench around the real-number model ends on code 16 (row
       ``logic_bench``, 0 failed cases in CI run D of commit 769cc61).
   * - 3
     - ready was a timer only: the search ran at low VIN, rst_n followed vout, and the shifters had
       no defined state.
     - fatal
     - UVLO in ready; reset_gen holds rst_n at ground until ready and vout good; shift_latch and
       shift_up forced from the VIN side while ready is low.
     - Bench ``vin_ramp`` with en tied to VIN ramping over 100 us at tt and slow_cold (rows
       ``ramp_peak``, ``ramp_trim_error``); row ``vout_at_reset`` in every startup run. In the
       controller's bench around the model, cases ``en_drop`` and ``vin_dip`` take ready low in
       the middle of a search and check a fresh search after it (row ``logic_bench``); the reset
       test counts unknown outputs after a reset in every state (row ``logic_reset``, 0 in CI
       run D).
   * - 4
     - Pass leakage at fast_hot exceeds the divider current at no load, so vout drifts up.
     - fatal
     - Amplifier output reaches within 50 mV of VIN; pass L = 0.6 um.
     - Bench ``iq`` at every corner, 200 us after trim with no load (locked row ``vout_noload``).
   * - 5
     - Downward trial steps cannot settle at light load or with the board capacitor.
     - serious
     - 100 uA search sink enabled by load; slow_trim tie-off with 1024 cycles a bit.
     - Row ``noload_trim_error``: startup at tt with no load. ``make slow_trim``: startup at tt
       with slow_trim high and 1 uF on the board ends on code 16 with 0.118% error, a 1.245 V peak
       and 1.095 V at the release of rst_n (second-cut amplifier) (rows ``slow_trim_code``, ``slow_trim_error``,
       ``slow_trim_peak`` and ``slow_trim_reset``, all met).
   * - 6
     - Nothing brought the phase margin to 35 degrees.
     - fatal
     - Gate-to-vout Cc, R'C of 0.3 us or more, sizing from a margin table over the grid.
     - Bench ``loop`` over the whole grid at every corner (locked row ``phase_margin``).
   * - 7
     - The Ft&Fc RC limits the main loop near 0.5 MHz, so the PSRR and settling budgets were wrong.
     - serious
     - PSRR budgeted as loop gain plus open-loop rejection; 8 cycles a bit; ready after about 3 us.
     - Bench ``psrr`` prints the rejection with the loop closed (locked row ``psrr``) and opened
       at the gate wire (row ``psrr_open``, reported only); startup prints the vout error at
       each strobe.
   * - 8
     - Comparator offset near 1.2 mV sigma at high VIN.
     - serious
     - The weak-inversion preamp of finding 1.
     - ``make comparator_seeds``: 30 seeds of the comparator bench at tt and fast_hot. The offset
       sigma is 1.62 mV at tt and 1.97 mV at fast_hot, over the 1 mV of rows ``cmp_trip_up_sigma``
       and ``cmp_trip_down_sigma`` (listed as pending).
   * - 9
     - The controller's clock-edge charge droops vout at the strobe.
     - serious
     - 2 pF on the fixed tap; benches draw 0.45 pC an edge from vout.
     - Every bench with the controller draws the edge charge. Bench ``code_sweep`` sets each of
       the 32 codes by a load pulse and reads the fixed tap against vref with busy low (rows
       ``code_static``, against the controller's code 16, and ``code_monotonic``); after the
       change of R6 both are met in CI run D of commit 769cc61. The real-number model draws the
       same 0.45 pC an edge.
   * - 10
     - CI time near 60 minutes.
     - serious
     - Five load-step samples, startup ends 5 us after done, faults on short benches.
     - Wall times are recorded in the README. The first whole ``signoff run`` took 44 min 28 s
       on 8 cores, over the 30-minute aim. CI run D on a clean clone of commit 769cc61, with the
       model, logic and flow benches, took 26 min 2 s and 170 CPU-minutes on 8 cores (see R8).
   * - R1
     - A permitted 200 mV undershoot after trim, with the clock stopped, takes vout to the reset
       threshold, clears done and reloads code 16.
     - serious
     - vout-good is latched in the VIN domain, so once set only ready going low asserts rst_n.
     - Bench ``trim_hold``: 10 uA to 20 mA and back after trim, clock stopped (row ``trim_kept``).
       Case ``load_step`` of the controller's bench around the model does the same with the clock
       stopped and checks that code 12, found before the step, is still held and latched after
       it, where a reset would reload code 16 (row ``logic_bench``).
   * - R2
     - Benches with a static code turned the 100 uA search sink on, so they measured about 110 uA
       where the row asks for 10 uA.
     - serious
     - busy is held low while measuring; the latches are loaded by a pulse before the measurement
       and by .nodeset in AC runs; the bench prints no figure while the sink conducts.
     - Benches ``loop``, ``load_step``, ``psrr`` and ``line``: each checks the search sink, and
       the AC benches the code, in their own solution and print no figure otherwise.
   * - R3
     - Nothing held the pass device off while VIN rose with en high, so vout charged toward 1.8 V.
     - serious
     - The gate pull-up is driven by ready, which is low by default while VIN ramps.
     - Bench ``vin_ramp`` with a 1 us ramp (row ``ramp_peak``). The first cut held the gate but
       peaked at 1.49 V at tt from the amplifier's start-up overshoot; in CI run D of commit
       769cc61 (extracted amplifier) the peak is 1.234 V at tt, and the row is met.
   * - R4
     - The gate drive is an order of magnitude short of the plan's 200 uA on a 50 mV error, so
       the first cut missed undershoot, overshoot and the start-up peak at fast_hot.
     - serious
     - Every branch of the amplifier runs at three times the current, K = 6 in the recycling
       mirrors, lower Rn and Rp so that most of the current through C1 and C2 enters the
       cascodes. The peak gate current is still 8 to 10 uA, which three attempts did not raise
       much; the load-step and start-up rows are met with it.
     - Bench ``drive`` (rows ``drive_sink`` and ``drive_source``, pending at 9.2 uA and 7.7 uA at
       slow_cold on the schematic, 9.0 uA and 7.4 uA with the extracted amplifier; ``drive_coupled_sink`` and ``drive_coupled_source`` reported). Rows
       ``undershoot`` and ``overshoot`` with samples at every corner, ``startup_peak``,
       ``ramp_peak`` and ``noload_trim_error``.
   * - R5
     - Two poles below the crossover with a large board capacitor: the margin is lowest where the
       output pole meets the gate pole.
     - fatal
     - A lead capacitor of 10 pF across the divider's upper run and Cc of 4 pF lift the worst
       point from -1.3 to 24.3 degrees. A series RC gate load reached 37 degrees but left a
       45 us doublet that broke the trim, and was removed. The remaining gap needs a buffer
       stage for the gate, which is an architecture change still to be reviewed.
     - Loop bench over the grid at every corner with samples (row ``phase_margin``, pending); the
       margin and crossover of every point are tabled in the loop notes.
   * - R6
     - The static code sweep reads the fixed tap at 0.4969 of vout against the planned 0.4990,
       so it gives code 17 where the controller lands on 16.
     - serious
     - None in the divider. Its upper and lower runs are identical bars, so the fixed tap is set
       by counts to 2e-6 for each unit of bar error. The sweep reads each code 3.5 us after its
       load pulse, while vout and the fixed tap still settle. A string of 1000 equal units was
       tried and not kept, because it took 2.5 times the CPU time and the node shunts read its
       taps 0.023% low. The sweep now gives each code 12 us and reads it over the last
       microsecond.
     - Bench ``divider`` at every corner with the trim mux, comparator and sink as neighbours
       (row ``fix_ratio``, -0.0044% at tt). Bench ``code_sweep`` at tt gives code 16 with no
       step down (rows ``code_static`` and ``code_monotonic``).
   * - R7
     - The trimmed error at three sigma over the start-up samples reached the 1% limit.
     - serious
     - None aimed at it; the second cut's faster settling and the later read of the trimmed
       output lowered the spread.
     - Row ``trim_error`` with 10 samples at each corner, and stretch rows ``trim_error_sigma`` and
       ``trim_error_3sigma``. Over the 30 samples of a clean clone's CI run of commit 718ee89
       (extracted amplifier) the error has a mean of 0.24% and a sigma of 0.15% (worst 0.55%), so
       mean plus three sigma is 0.69%. ``make comparator_seeds`` records the comparator's offset
       sigma (finding 8).
   * - R8
     - CI time: 21 min 50 s and 146 CPU-minutes on 8 cores before extracted runs were added; a
       2-core machine must still finish within 120 minutes.
     - serious
     - No sample count or grid point was cut. The start-up runs grew by about 30% with the later
       read, and the code sweep doubled.
     - The README records the whole CI's wall time and CPU time with a table of the time of
       each bench: 17 min 35 s and 127 CPU-minutes on 8 cores for a clean clone of commit 718ee89;
       26 min 2 s and 170 CPU-minutes for CI run D of commit 769cc61, which adds the model, logic
       and flow benches and two planted faults, an estimated 95 minutes on 2 cores (not run).
       Run E of commit c4b0385, with the same circuits, took 42 min 37 s and 283 CPU-minutes on
       a slower day of the same machine, about 142 minutes on 2 cores at that speed (not run).
   * - R9
     - The phase-margin script was tested only on responses that its test computes, so the sign
       of i(vinject) in a real ngspice run was never checked.
     - serious
     - A known-answer case run through ngspice: an ideal two-pole loop broken with the loop
       bench's injection sources and wrdata lines.
     - ``make unit``: test ``ngspice_two_pole`` reads 51.90 degrees at 782 kHz against the closed
       form, within 0.2 degrees and 1%, and fails when ngspice is missing. Test
       ``ngspice_break_as_loop_bench`` keeps the case deck's break equal to the loop bench's.
   * - 14
     - A sense copy of the pass device cannot supply the 200 uA gate drive: at 10 uA of load a
       1:100 copy carries 0.1 uA and a boost grown from it takes about 1.9 us.
     - serious
     - The sense copy may only lower the gate impedance with load. The drive must come from the
       error with a limit (R11). The gate stage tried against R10 used a 1:88 copy as the load
       of an NMOS common-source stage, for impedance only, and was not kept.
     - Rows ``drive_sink`` and ``drive_source`` at every corner (pending); row ``overshoot``
       with samples.
   * - R10
     - Phase margin 24.3 degrees at slow_cold with 30 nF and 10 uA, 99 of the 216 values under 35:
       where the board capacitor's pole is dominant the gate integrates too, between the gate
       pole near 10 kHz and the zero of C1 and C2 against the main path near 430 kHz.
     - serious
     - Third cut: 400 kOhm and 70 pF from the gate to VIN, switched onto the gate at start-up,
       and 3 kOhm in series with Cc (review C1 to C5 below). Cutting the main path's gain met the
       margin on the schematic but broke the trim at no load and thinned the overshoot, and the
       slew-enhanced cut carried B1 and B2 of the review below; neither is kept.
     - Row ``phase_margin`` over the 216 values with the extracted amplifier, and rows
       ``ring_1u_10u``, ``ring_1n_200u`` and ``ring_30n_200u`` at the three lowest points; loop
       and amplifier notes (Third cut, Levers weighed, the attempts).
   * - R11
     - Gate drive of 9.0 uA (sink) and 7.4 uA (source) against 200 uA: the boost of the
       recycling mirrors is the main path's gain.
     - serious
     - None built. Three attempts on the attempted third cut (rboost 100 and 200 kOhm,
       degeneration cut) raised the drive to 18.9 uA at most and lowered the margin to 19.7
       degrees, because the same gain sets both. The drive must come from a limited boost that
       acts only on large errors, a new loop to be reviewed before it is built.
     - Rows ``drive_sink`` and ``drive_source`` (pending); rows ``undershoot`` and
       ``overshoot`` with samples, met in CI run E of the second cut.
   * - 16
     - The boost closes a fast loop of its own through C1 and C2; a 5 mS slope released 50 ns
       late rings or oscillates.
     - fatal
     - Plan rule: beta g_b (t_d + tau_i) / (alpha C) of 0.4 at most at every load where the
       boost fires. Not met by the attempted boost (B1 of the review below), so it is not built.
     - Drive bench turn-off times and the tap-step ring bench, run on the attempt (amplifier
       notes); not in the configuration, since the boost did not land.
   * - 17
     - A source side that parks the gate at VIN hands over to the sink side after a load release.
     - serious
     - Plan rule: the source side stops at a replica gate level. The attempt limited it with a
       1:22 copy of the pass (B8 below). Not built.
     - Releases from 20 mA to 1 mA and 100 uA at tt and slow_cold; not run.
   * - 18
     - No fixed dead zone fits the cut path's rest error and the trial steps.
     - serious
     - Plan rule: the boost's input is AC-coupled or the tap is walked one code per clock. The
       attempt AC-coupled it over 2 us, so its rest current was only the boost's own offset
       (B5 below). Not built.
     - Rest current with mismatch and the 30-seed run of the rest error; not run.
   * - 19
     - Start-up and wake-up ramp at the boost's limit and overshoot.
     - serious
     - Plan rule: enable by ready, limit near 30 uA until fb first enters the dead zone. The
       attempt kept both outputs off until then (B6, B7 below). Not built.
     - Start-up of the attempt at tt: peak 1.26 V with no load, 1.23 V at 1 mA.
   * - 20
     - The model has no boost, so model_agreement fails once the boost works.
     - serious
     - The model carries the boost from a block run at the same corner. The attempt's model did
       (model_agreement 3.95 to 4.89% against its schematic, in the history); the model of the
       second cut has no boost, since no boost is built.
     - Row ``model_agreement`` (met on the second cut).
   * - R14
     - The drawn amplifier takes 154,330 um2, 8.6 times the reference design's whole regulator,
       with C1 and C2 beside a sparse block of device rows.
     - minor
     - None kept. A packed floorplan with the device rows and all spines but ref and fb under C1
       and C2 took 59,983 um2 and passed DRC, LVS, our rule script and the track-pitch fault,
       but in CI the code sweep stopped on a too-small time step and every bench holding the
       extracted block ran about a quarter longer (48 min 19 s and 340 CPU-minutes on 8 cores,
       against 42 min 37 s and 283 for run E the same day), so the spread floorplan stays.
     - Layout notes (Attempt at a packed floorplan) with the run of commit 43596f1; the area is
       listed in signoff/pending.

Proposed gate buffer
--------------------

To close ``phase_margin`` (R5) and the gate drive (R4), a buffer between the amplifier's output
and the pass gate was proposed: a sg13_hv_pmos source follower (40 um / 0.5 um) from out to the
gate, a 4 uA pull-up to VIN with an adaptive part from a 1/1000 sense device of the pass (five
times its current), and Cc moved from the gate to out. It adds a stage and a local loop, so it was
reviewed on paper first, against the specification and the plan only, with assumed device values
(KP 30 uA/V2, body factor 0.5 V^0.5, lowest out level 0.35 V). It is not built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Finding
     - Severity
     - Fix asked for
     - Test asked for
   * - B1
     - The follower places the gate one VSG (about 1.2 V at 104 uA) above out, so for a gate at
       0.8 V (20 mA, slow_cold, 2.5 V) out would have to sit near -0.4 V. With out at its floor
       the pass carries about 0.1 mA. tt hides this.
     - fatal
     - Drop the follower. Either a gate RC with a time constant of 1 us or less, whose doublet
       settles within a bit of the search, or a buffer that does not shift the level up (an NMOS
       common-source stage with a PMOS diode load), each with a fresh review.
     - DC sweep at slow_cold, 2.5 V, 20 mA.
   * - B2
     - The high-impedance node moves to out with Cc, and at 40 to 200 kHz it is an integrator
       either way, so the margin gains only a few degrees against the 10.7 needed. A new loop
       (out, gate, pass, vout, Cc) crosses near 55 MHz at 20 mA with the follower's pole near
       30 MHz, about 29 degrees at no board capacitor.
     - serious
     - Raise the follower's current at heavy load to a gm of 2.6 mS or more (worsens B1).
     - Loop bench at the three loads with no board capacitor.
   * - B3
     - The follower needs no bias: at en, before bias is up, it pulls the gate to about 0.8 V and
       vout heads for VIN. With en low and out at rest low it conducts against the gate pull-up.
     - serious
     - Pull out to VIN while en is low and until bias is up.
     - Start-up at fast_hot, 3.6 V: peak vout and the VIN current with en low.
   * - B4
     - The pass device's gate capacitance to VIN no longer helps the gate track VIN; out has about
       0.1 pF to VIN against 4 pF to vout, which may cost several dB of PSRR against a 3.4 dB
       margin.
     - serious
     - About 3 pF from out to VIN.
     - PSRR at every corner with samples.
   * - B5
     - The adaptive pull-up is negative feedback with a loop gain of 0.31 at 20 mA, so it cannot
       latch or ring; the overshoot is set by how fast out slews (about 2.4 V/us), little better
       than now; the extra quiescent current is about 4.5 uA, near 35 uA in all at tt.
     - minor
     - None.
     - Load step and iq at every corner.

Proposed third cut with slew enhancement
----------------------------------------

The third cut of the architecture's section "Gate node (third cut)" was drawn up as a concrete
circuit and reviewed by hand calculation against the specification, the plan and the proposal
only. The proposal kept the attenuator cut of R10 (0.38 of the tap error at the
quad) and added a boost: a 20 um / 2 um pair on fb against fbs (fb through 1 MOhm, 2 pF to ref), a
current-subtraction dead zone with k = 1.4, chains of x8, x8, x5 to 160 uA into or out of the gate,
a 1:22 copy of the pass device in the source path, and a latch that keeps both outputs off until
fb first comes within the dead zone after ready. The circuit was sized on the schematic before the
review, and its layout and model were drawn while the review ran; none of it was committed before
the findings came back, and none of it is kept, because of B1 and B2 (amplifier notes, Attempt at a
third cut with slew enhancement).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - B1
     - The boost's own loop through C1 and C2 is past the plan's bound at every load. With the
       simulated slopes (1.5 mS at tt, 2.2 mS at fast_hot between 30 and 60 mV) and on times of
       67 to 76 ns, beta g_b (t_d + tau_i) / (alpha C) is 1.6 to 2.1 at 1 mA and about 3.5 at
       10 uA, against 0.4. With Cc at 5 pF, tau_i is 1.5, 11.5 and 92 ns at 1 mA, 102 uA and
       10 uA.
     - fatal
     - Not built. The bound allows 0.37 mS at 1 mA and 0.17 mS at 10 uA at these delays, or a
       much shorter delay near the dead-zone edge, where e0 is charged by nanoamperes.
     - Ring bench of the attempt (tap steps of codes 16 to 8 and 16 to 24): vout swung by 51 to
       286 mV for a 38 mV target change. Drive bench turn-off times of the attempt.
   * - B2
     - The attenuator carries DC current from the tap whenever the tap is off ref: E / 339 kOhm
       lowers the fixed tap through the ladder and moves vref through its 10 kOhm, so the trim no
       longer cancels the rest error E and leaves about 0.94 E at vout (0.31% sigma for 4 mV
       sigma). With vout at 0 V the ref pin feeds about 1.8 uA into the divider.
     - fatal
     - Not built. The main path's gain must be cut without DC current in the tap: a lower
       transconductance of the quad, or a buffer ahead of the attenuator. The third attempt made
       the cut on a divider between the level-shifter outputs, which carries no tap current, but
       left PSRR at 39.8 dB at fast_hot and the no-load trim at 1.83% (amplifier notes, Third
       attempt).
     - Start-up of the attempt at tt: 0.42% to 0.52% trimmed error with no load (second cut
       0.02%).
   * - B3
     - The trial steps of 19.2 and 20.4 mV reach fb as about 10 mV through the tap's 150 kOhm
       against the attenuator and the 1 MOhm, under the dead zone (9 to 16 mV), so the main path
       settles each trial alone with a time constant of 1.0 us and vout still moves about 4.5 mV
       from 2 to 4 us after the step.
     - serious
     - With B2 fixed fb sees about 15 mV; then k of about 1.25, or the controller walking the
       tap one code per clock.
     - Ring bench: 1.9 to 21 mV peak to peak from 2 to 4 us after the step in the attempt.
   * - B4
     - The supply feedforward is the earlier attempt's 16 pF through 50 kOhm into fr (0.8 us),
       which the plan rules out; after a 0.5 V swing of fr it returns about 10 uA for about
       1 us.
     - serious
     - Inject the ripple through a mirror diode, so that fr stores no charge.
     - No-load search peak at slow_cold and fast_hot; psrr.
   * - B5
     - The boost's own offset is about 3.1 mV sigma (pair 0.71 mV, the 2 um by 2 um copies 1.4
       to 2.25 mV each), so D at -40 C (9.1 mV) is only 2.9 sigma, and a sample past D puts
       about 3.5 uA per mV into the gate at rest.
     - serious
     - Four times the mirror area, with D set together with B3.
     - Boost bench with mismatch and fb equal to fbs: gate current under 10 nA for every sample.
   * - B6
     - Between bias start and arming the sink chain runs with fb at about 0.27 V against fbs held
       at ref, and carries about 37 uA from VIN into the clamp of its last diode, also through a
       brown-out.
     - minor
     - Switches in the sources of the first copies, and the tail gated by ready.
     - VIN current from bias start to arming.
   * - B7
     - The latch arms at 0.1 uA of sink excess, about 24 mV at tt rather than 3 mV past D, and
       then releases a 32 uA step with the full limit.
     - minor
     - Arm from a 10:1 copy at about 3 uA of output current.
     - Start-up peak at the three corners.
   * - B8
     - The 1:22 copy of the pass caps the source current at 45 uA at 1 mA, so ``drive_source``
       cannot pass whatever the delay.
     - minor
     - A diode replica at the divider current that sets where the source side stops.
     - Row ``drive_source`` at 1 mA.
   * - B9
     - Two new nodes are held by leakage alone: rq while the gate is at VIN and the latch is
       clear, and sk in power-down.
     - minor
     - A PMOS from VIN to rq gated by the latch, and sk cleared from ready low.
     - Operating point with en low and with pd high.

Found sound in the same review: the component values from their geometry, the attenuation of 0.38
and the main path's 1.0 us, the dead zone's n Vt ln k and its 2.7 mS slope at the edge, the chain
gains and limits, 1.25 uA added at rest, the headroom of every new device at slow_cold and 2.5 V,
the latch's reset, brown-out and wake-up sequences, and the DC path of every new node with en low.

Gate lag-lead of the third cut
------------------------------

The third cut leaves the amplifier as drawn and changes the network at the pass gate: 400 kOhm and
70 pF in series from the gate to VIN, a transmission gate that puts the capacitor on the gate until
vout is good, and 3 kOhm in series with Cc (loop notes, Third cut). It adds no stage and no pin, but
it changes the gate node of the plan, so the proposal was reviewed by hand calculation against the
specification, the plan and the proposal only, after it had been sized on the schematic with the
switch released by good alone. The findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - C1
     - good only says that vout is above 1.0 V. A restart that finds vout still above it (en low
       for 1 us at no load, a VIN dip, pd during a search) opens the switch with the gate and the
       capacitor both at VIN; the gate then falls at least 0.6 V through 400 kOhm, vout stands
       15.6 mV low at the first strobe and decays with 28 us, and the search ends on code 17 or 18.
     - serious
     - The switch is released at good, but not before about 2.8 us after ready (2 MOhm and 2 pF,
       set at once by ready low), so the capacitor follows the gate after a restart too.
     - Start-up at tt, no load, with en low from 50 to 51 us (pass block on the schematic, run by
       hand): code 16. Logic bench cases en_drop and vin_dip around the model.
   * - C2
     - The same rule leaves a wake-up without tracking when the board capacitor holds vout above
       1.0 V through the 5 us of bias start and ready: 20 mA and 1 uF at slow_cold leave 44 mV
       (3.7%) of tail, some 41 us to come within 1%.
     - minor
     - The delay of C1 covers the wake-up as well. The power-down mode is not built yet; its wake-up
       benches will run with 100 pF and the recorded 1 uF case.
     - Wake-up benches of the power-down mode (signoff/pending lists the mode as not built).
   * - C3
     - A PMOS switch alone has only the gate node's level as VSG: 0.8 V at slow_cold and 20 mA,
       near its threshold, so the capacitor stalls above the gate.
     - minor
     - Transmission gate: an sg13_hv_nmos beside the PMOS, driven from the inverted delay signal.
     - Operating-point run of the switch alone at tt (a scratch deck): 2.2 to 8.2 kOhm from a
       gate level of 0.8 V to 2.8 V.
   * - C4
     - The real-number model has no lag-lead branch, Cc resistor or switch, so the runs that only
       the model makes miss the tail, and the transistors' undershoot moved from 141.9 to
       123.6 mV worst through parts that the model lacks.
     - minor
     - The model carries rz, cz, the switch (5 kOhm on, released at good but not before 2.8 us
       after ready), the lag follower, and Cc with rc as a branch of its own; the pass block's
       elements come from block runs at each corner.
     - Row model_agreement at every corner; the controller's bench around the model.
   * - C5
     - The tail grows as 1 / Gm, so a third cut that also lowers the main path's Gm to 0.37 would
       triple it (70 mV a volt of gate move).
     - minor
     - None needed for this cut, which keeps the second cut's Gm. A later cut of the main path
       must size rz and cz again and go to a review.
     - Loop grid and start-up of any later cut.

Found sound in the same review: the corner frequencies of the network and its tail of 26 mV a volt
over 28 us, PSRR and line regulation (the gate and the capacitor's bottom plate both follow VIN),
the quiescent current (no DC path), the DC path of the new node through rz in every state, and the
margin at 1 uF and 10 uA, which the reviewer put near 40 degrees by hand, where the loop bench reads
39.8 degrees nominal.

Faults of the third cut found in runs after it landed:

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 24

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - With 1 uF or 100 nF at 10 uA, cz on the gate past good let vout reach 1.42 or 1.46 V,
       trimmed 5% or 19% off.
     - serious
     - Release at good, and an NMOS follower on cz.
     - board_peak, board_trim_error, slow_trim runs, slow_board_light.
   * - The first strobe, 16 cycles after rst_n, read the fixed tap 0.23% short at slow_cold.
     - minor
     - Wait of 20 cycles, 8 um tracking switch, comparator preamp always biased, 250 fF VIN
       feed-forward to the fixed tap.
     - first_decision.
