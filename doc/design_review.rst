Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation with small
ideal-loop scripts, and again after the first circuits (L1 to L6) and before the corner, layout,
model and logic work (P1 to P5). Each finding below has its failing case, its severity, the fix taken into the
plan and the bench or run that covers it. Where that bench does not exist yet or its row is not met,
the row stands in ``signoff/pending`` and the table says so.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Summing plates of Cin1, Cdac1, C2s and C2d opened on the late phases, so in slots 7 and 15 a
       DAC step at the start of slot 0 or comparator kickback could reach a floating summing node
       (67 mV lost on x2 at +0.8 of full scale, 85 dB falling to 77.5 dB in the ideal loop).
     - serious
     - Every switch on a summing node opens with the early phase (P1E, P2E); in slots 7 and 15 each
       summing node holds its feedback capacitor alone.
     - ``cells/sc_network.spice`` wiring. The settle bench prints the held-state drift across the
       open-loop slots, and the agree and convert benches run the loop at every corner.
   * - R2
     - GBW 15 MHz at the 55 deg floor needs 292 ns to settle to 0.1 % as integrator 1, against
       250 ns.
     - serious
     - OTA target as integrator 1: GBW at least 20 MHz, phase margin at least 65 deg into about
       1.9 pF. The locked floor stays 55 deg.
     - settling and pm_int1 rows at every corner, and the project row ``ota_tail_current``.
   * - R3
     - Trim taps of 7 to 14 ohm cannot be series segments of 64 units, and with only +-t trimmed the
       half levels miss t/2 (74 dB at code 8, 53 dB at codes 0 and 15).
     - serious
     - Four interpolating res_high_po sub-strings with 16 one-hot taps each at +-t and +-t/2, their
       loading compensated in the main units.
     - String bench over all 16 codes (string_levels and string_half_levels rows). The model bench
       reads every level at every trim code into the model (sndr and gain_error rows).
   * - R4
     - The agreement needs transistor means at every corner, and 14 whole-macro runs with the logic
       on transistors would not fit CI.
     - serious
     - The agree bench runs its own three whole-macro runs with the RTL in d_cosim; convert_tt runs
       only the trim points at typical; block parameters are simulated once per corner and seed.
     - agree and convert benches with the control in d_cosim. The CPU time of a run and of CI are in
       the README.
   * - R5
     - RST of 64 clocks filled the whole 6.25 us limit and the steady common mode could only be
       judged after it.
     - serious
     - PD is synchronized and starts the divider, RST lasts W = 48 clocks with the phases and the
       SC CMFB running, and the wake bench holds RST for 20 us and takes the steady values at the end.
     - wakeup row at every corner, and convert_tt from PD release.
   * - R6
     - IBIAS shunted to VSS in power-down kept 10 uA flowing from the bench mirror.
     - serious
     - A series switch opens IBIAS in power-down and the mirror gates go to the rails.
     - ``cells/bias.spice`` series switch. The pd_current and active_power rows take IBIAS from a PMOS
       mirror on VDD, with the control on kit-cell transistors.
   * - R7
     - C2d never reset, so it delivered only the change of the DAC level.
     - minor
     - C2d input plate to VMID and summing plate to VCMI in phase A.
     - ``cells/sc_network.spice`` wiring; agree bench.
   * - R8
     - The drawn inner coefficient is C2d t0 / Cf2 = 0.234, not 0.25.
     - minor
     - None needed (85 dB); the model uses the drawn ratios.
     - ``tests/test_model.py`` compares the ideal loop with c = 15/32 against the Delta-Sigma
       Toolbox's simulator on the same NTF (84.7 against 84.5 dB), and the model rows use the
       capacitors measured by the model bench.
   * - R9
     - The mean of 128 codes from reset depended on the first code counted (0.14 % to 0.48 % FSR).
     - minor
     - The first 128 codes after RST release, counted alike by benches and model.
     - ``benches/post/codes.py`` and its tests count the first 128 VALID codes.
   * - R10
     - At slow_cold and 0.9 V the low-Vt PMOS of a transmission gate is nearly off.
     - minor
     - On-resistance times load at most 10 ns over the signal range at slow_cold, the NMOS carrying
       mid-rail.
     - Switch on-resistance sweep at slow_cold (design note N1); no CI row yet.
   * - R11
     - Tap settling is about 6.6 ns with the switch, not below 5 ns.
     - minor
     - Budget 10 ns, which still settles to 1e-5 in the phase.
     - String bench ``tap_tau_ns`` (project row string_tap_tau), met at every corner and crossing with five
       strips a unit (design note N5).
   * - R12
     - Power-down cut switches in series with the string add gain error (100 ohm is 0.4 %).
     - minor
     - At most 20 ohm in total at slow_cold.
     - String bench ``cut_ohm`` (project row string_cut).
   * - R13
     - A 1024-code mean started with the input step reads the gain about 0.085 % low.
     - minor
     - The trim procedure waits 64 samples after each input change.
     - ``trim/procedure.py`` (``WAIT_SAMPLES``). On the model the mean reads 0.095 % low without the
       wait and 0.015 % low with it (nominal blocks at 85 C, 60 seeds, run outside CI).
   * - R14
     - Head mismatch of res_high_po puts the level error at the 1e-4 edge.
     - minor
     - The level budget includes heads, and units are wide strips in parallel.
     - String bench with 20 mismatch samples at tt and slow_cold (80 sigma rows, largest 42 ppm with three
       strips a unit).
   * - R15
     - Trim procedure with TRIM[3] stuck low on a part whose own gain error is -0.5 %: it asks for
       code 8, gets code 0 and reads -2.0 %, moves to code 15, gets code 7, sees the expected +1.4 %
       move and ships the part at -0.6 % against the 0.25 % limit. A good part at -2 % passes the same
       way at about -0.6 %.
     - serious
     - The procedure rejects any part whose remeasured error exceeds 0.25 %, and tests the pins by
       measuring codes 0 and 15 and requiring the full 3.0 % span (a stuck pin shortens it by at
       least 0.2 %).
     - ``tests/test_trim.py`` on the model: every pin stuck high and low, this case, good parts from
       -1.0 % to +1.2 % and good parts at -2.0 % and +2.3 % of their own. The model bench prints
       ``trim_rejected`` for every corner and seed (project row trim_rejects).
   * - L1
     - The first-stage loads and second-stage drivers were pfet_01v8, which need 1.35 V of source-gate
       voltage at slow_cold, so the first stage could not fit under 1.62 V and the input pair had
       about 20 mV of drain-source voltage.
     - serious
     - Every PMOS that stacks against the input pair is pfet_01v8_lvt. The input pair stays NMOS
       low-Vt, because a PMOS pair at the 0.9 V input common mode does not fit under 1.62 V.
     - Stability bench ``sat_margin_mv`` over its printed list of saturated devices, held at 50 mV or
       more at every corner by the project row ``ota_sat_margin``.
   * - L2
     - The integrator reset shorted Cf1 and Cf2 with the OTA on them, so the OTA was a follower whose
       input common mode equalled its output common mode, and "outputs at 0 V, pair off" was a stable
       state in the operating point and in the transient.
     - serious
     - In reset the summing plates of Cf1 and Cf2 go to VCMI, so the input pair sees VCMI whatever the
       outputs do. The output plates of each integrator are shorted to each other rather than tied to
       VMID, because the OTA drives them through its sharing switch and dragged the VMID tap down
       (design note N8). The stability bench gives ``.nodeset`` values.
     - Stability bench ``tail_current_ua`` held by the project row ``ota_tail_current`` at every
       corner. Wake bench starting from power-down in the transient, every corner.
   * - L3
     - A whole-macro run costs about 10.7 ms a time point at tt, so a 107 us convert run would take
       20 to 40 minutes on one thread and 14 of them would not fit CI.
     - serious
     - The convert deck is made cheaper without touching the circuit (maximum step, saved nodes,
       solver options), checked by the 128-code mean staying within 0.1 % of full scale between the
       two settings. The CPU time and point count of a run are recorded in the README.
     - README, run time section. Bench ``minutes`` set from the measured run.
   * - L4
     - The string's tap time constant, its cut resistance and the comparator kickback were polished
       while no integrator worked, and the kickback fixture was not the comparator's real source.
     - moderate
     - The three rows stay pending with their figures until the loop converts. The settle bench's
       held-state drift across slot 15 shows kickback with the real source.
     - After the loop converted, string_cut and comparator_kickback were met (Design notes, N4 and
       N6) and their rows left the pending list. string_tap_tau was met later with five strips a unit
       (N5).
   * - L5
     - A ``.meas`` result is not a vector in the ``.control`` block of a batch run, so the settle row
       read "no value" although the transient ran.
     - serious
     - The settle bench measures with ``meas`` inside ``.control`` and prints the two step sizes
       (-500 mV on x1, -250 mV on x2 from reset).
     - Project rows ``settle_step_int1`` and ``settle_step_int2`` hold the steps within 2 %.
   * - L6
     - The README's results table left out the corner of the worst string figure.
     - minor
     - Each figure in the table is the worst over every corner of its run, with the corner named.
     - README results table.
   * - P1
     - Once the OTA rows simulate the extracted netlist, a Miller capacitor shrunk in the schematic
       alone no longer reaches them, and a layout patch without a rebuild leaves the old GDS.
     - serious
     - After drawing, the Miller fault patches the layout script and the schematic together, and
       every layout fault remakes the GDS in its ``build``.
     - Planted fault ``miller_tenth`` in ``signoff/houla.toml``: it patches ``layout/ota.tcl`` and
       ``cells/ota.spice`` together, remakes the GDS with ``make layout`` and turns pm_int1 red.
   * - P2
     - A saturation margin taken over every OTA device cannot pass, because switches and clamps sit
       at zero drain-source voltage or off.
     - serious
     - The margin is taken over a named list of the devices meant to be saturated, and the bench
       prints the list.
     - Stability bench ``sat_margin_mv``.
   * - P3
     - A logic bench around a copy of the control proves nothing about the loop: with the DAC select
       reversed in the RTL and its reference, every check passes.
     - serious
     - The logic bench wraps the RTL in a real-valued model of the analog core and checks the
       128-code means, and a reversed DAC select must fail it.
     - Logic bench (``benches/logic/logic_tb.sv`` around ``model/houla_core.sv``, row logic_bench).
       ``tests/test_logic.py`` applies a reversed DAC select to a copy of the control and requires
       failures, and the planted overlapping-phases fault must fail the row.
   * - P4
     - A crossing kept as a corner of the main configuration would run every locked row there, the
       whole-macro runs among them.
     - serious
     - Crossing cases live in a configuration of their own with block benches only.
     - ``make crossings`` runs ``signoff/crossings.toml``, outside CI. Results are in
       ``doc/crossings.md``.
   * - P5
     - The agree bench picked the worst of three inputs untested, and an SNDR routine 3 dB off would
       pass a comparison of two bitstreams through it.
     - serious
     - Known-answer tests with unequal values in every order, and a missing, a crashed and a garbled
       run that must fail.
     - ``tests/test_agree.py`` for the agree bench, ``tests/test_model.py`` for the SNDR routine (a sine
       in known noise to 0.5 dB, a known harmonic, noise above the band left out).
   * - D1
     - On the extracted OTA the stability bench found no device: extracted devices are renumbered,
       so the tail current and saturation margins read by device name stopped the run.
     - serious
     - The bench reads every named device through a copy at its schematic size, driven by the
       labelled nets of the OTA through unity controlled sources, so the copies load nothing.
       Checked against the direct reading on the schematic at tt: equal in every printed digit.
     - Project rows ``ota_sat_margin`` and ``ota_tail_current`` on the extracted OTA at every corner.
       The copies must follow any resize of ``cells/ota.spice``.
   * - D2
     - With mismatch, the worst of the 64 string levels over the trim codes exceeds 100 ppm in one
       sample of 20 at every corner (109 ppm at slow_cold), although each level's sigma is under
       40 ppm.
     - minor
     - The budget is a sigma, so each tap at every trim code and the +-t/2 ratio at every code get
       a row with ``statistic = "sigma"``. The largest sigma is that of the +-t/2 taps.
     - 80 mismatch rows on the string bench at tt and slow_cold (20 samples).
   * - D3
     - In the comparator and offset benches the threshold pins are fed through 5 kOhm with no
       capacitance. A threshold difference of 30 mV read as 16.2 mV at tt, because kickback on the
       bare threshold pins moved them during the decision.
     - minor: the loop shapes a threshold error like quantization error, and the whole-macro runs
       use the string's own taps
     - The comparator's input pairs now sit on hold capacitors behind sampling switches that open
       before the tail turns on (Design notes, N4). The same 30 mV reads 29.8 mV.
     - Project row ``comparator_threshold_step``: a fifth comparator in the offset bench with its
       thresholds 20 mV apart must read 19.5 to 20.5 mV at every corner.
   * - M1
     - RST opened Cf2's output-plate short on the edge where P2 fell, with the OTA still driving the
       plates open loop. On the extracted OTA at slow_hot x2 started at +7.43 mV and read -240.1 mV
       after the first phase B, and the step row, taken from that start, read -247.5 mV.
     - serious
     - In every reset sample P2 falls with P2E at the start of slot 15, a slot before RST opens
       (``rtl/ctrl.sv``, the logic bench's slot table, the core model's release check, the settle
       bench's phase sources).
     - Logic bench and ``tests/cases/late_p2_in_reset.patch``, which must fail it. Project rows
       ``settle_release_int1``/``_int2`` (1 mV) and ``settle_state_int1``/``_int2`` (1 %) at every
       corner, and ``release_mismatch_int1``/``_int2`` with 10 mismatch samples at tt and slow_hot.
       The agree and convert rows rerun in CI. Under mismatch Cf2 still held up to 1.15 mV at
       release, because its reset switches could not empty it within one slot. They are now 4 um
       (Design notes, N30).
   * - M2
     - One-sided couplings in the drawn OTA: cf1p to sum2n 3.40 fF with no partner, inni to xp
       8.56 fF against 0.24 fF from inpi to xn. The extracted x2 step was 0.84 to 1.25 % short of
       the schematic's.
     - minor
     - Each p/n pair on adjacent tracks between vss shields, grounded fences between switch drops
       and capacitors, mirrored second-stage taps (``layout/ota.tcl``). Design note N16 restated.
     - Project row ``ota_match_step_int2`` (bench ``benches/ota_match.py``, extracted against
       schematic, 0.5 %) at every corner, and ``tests/test_ota_match.py``.
   * - M3
     - The settling figure compared x at 250 ns with x 42 ns later, so a 0.5 % tail with a 500 ns
       time constant read 0.024 %.
     - minor
     - The settle bench holds each phase 1 us longer and compares x at 250 ns with the line
       through the last 400 ns of the held phase, read back at 250 ns (Design notes, N25).
     - settling row at every corner.
   * - M4
     - The output common mode sits 53 to 76 mV under VMID, and the comparator offset rows ran at
       VMID.
     - serious: at 80 mV under VMID the comparator offset sigmas reach 15.8 mV against 10 mV
     - The loads did not balance with the CMFB device at its reference, and the layout's narrow
       load halves and the switched plates' wiring enlarged the offset. The fixed loads are now
       1.7 um and the CMFB device and its diode 4 um, so the common mode averaged over a conversion
       lies from 12 mV under to 15 mV over VMID (Design notes, N32, N33). The offset bench drives the
       signal inputs 15 mV under VMID. There comparator 4 read 10.11 mV at slow_hot, set by the
       latch pair, which is now four times larger (N34).
     - Offset rows at tt and slow_hot, threshold-step row at every corner. Still unmet and pending:
       ``comparator_threshold_step`` (21.8 to 23.3 mV against 20 +-0.5 mV), with three recorded
       attempts at the cell (N28).
   * - M5
     - Model and trim tests passed with the white noise's pi/2 left out, offsets of either sign or
       none, no finite-gain leak, ``settled()`` returning its target, the trim without its code-8
       correction and a 0.35 % reject limit. Four OTA instances served one seed.
     - minor
     - Known answers in ``tests/test_model.py`` and ``tests/test_trim.py`` (leak 0.9990, a 1 MHz
       unity frequency, the code picked for four parts away from ties, +1.70 % passing and +1.85 %
       rejected). The model bench takes every OTA figure of a seed from one fixture
       (``benches/model/ota.sp``), and the trim document gives the reach of -1.72 % to +1.78 %.
     - Each planted bug was run by hand against the tests and fails at least one of them.
       ``tests/test_model_blocks.py`` runs the comparator search on known flips and stuck parts.
   * - M6
     - CI cost 414 min of CPU and 57 min on 8 cores, a whole-macro run 15 min of CPU on an idle
       thread, and the agree bench started 16 simulators on 8 cores.
     - serious
     - The long decks clock the RTL with a sine that has one breakpoint an edge, bypass idle
       devices (Design notes, N26) and give the analog part its default truncation-error tolerance,
       which the RTL's code model had cut sevenfold (N29). The agree bench runs its decks in turn.
       The offset and comparator searches stop 10 ns after LATCH, the string bench's mismatch
       samples skip the tap time constant, and the power bench bypasses idle devices.
     - Side-by-side run in the README: a whole-macro run at 0.28 of the previous deck's CPU, with
       the same mean code. The README records the CPU and wall time of the whole CI run.
   * - M7
     - The README gave the synthesis count for the routed control, the datasheet put both slack
       figures at tt, ss_n40C_1v60 was not timed, nothing said that PD must be high through
       power-up, and ``.ci/run`` checked PyYAML without installing it.
     - minor
     - Routed figures from the finish report, the Liberty corner named for every slack figure, the
       cold corner timed, PD at power-up in the datasheet's pin table, PyYAML installed.
     - Project row ``flow_slack_cold`` and ``tests/test_flow.py`` (cold report, finish figures).
   * - D1
     - Drawn comparator at slow_cold: about 5 fF of wiring on the delay pair's node tripled SAMPLE's
       delay, and the held nodes tracked a +1 mV input after a -50 mV step to -0.76 mV, so the
       decision took 45.1 ns against 20 ns.
     - serious
     - Delay pair xlate1 shortened from 1 um to 0.45 um (Design notes, N38).
     - ``signoff/comparator.toml`` row comparator_decide on the extracted cell (7.6 ns at
       slow_cold), and the houla rows comparator_decide and comparator_kickback.
   * - D2
     - A linear sheet-resistance gradient moves the taps of a string drawn in its own order by
       thousands of ppm of full scale (15,477 ppm at VMID for 1 % per 100 um).
     - serious
     - Four units' strips mirrored about the array's centre in four folded copies, sub-strings
       point-symmetric in the centre band, four strips a unit instead of five (N35, N36).
     - ``tests/test_string_placement.py`` on the placement that layout/string_dac.tcl writes: at
       most 10 ppm for every level, threshold and trim step in x and y, and the in-line order
       worse.
   * - D3
     - The string's extraction couples its 389 nets nearly all to each other, so a string bench took
       10 to 18 min and every whole-macro run would have paid the dense matrix too.
     - serious
     - The macro simulates the extraction with couplings under 1 fF moved to ground on both nets
       (layout/own_netlist.py), and the tap runs step at most 0.2 ns (N37).
     - ``tests/test_own_netlist.py``. signoff checks that the file matches the schematic and holds
       at least half of Magic's capacitance. The string's own sign-off simulates the full
       extraction.
   * - D4
     - Extracted string at slow_hot and slow_cold: the +-t/2 levels settle with a time constant of
       11.69 and 10.86 ns against 10 ns. The wiring adds about a quarter to the schematic's figure,
       which was within 6 % of the row.
     - moderate
     - Main strips 12 um long instead of 20 um, so the string's resistance at the half-level taps
       falls by 38 %. Switch sizes and bus wiring had been tried on the netlist first (N40), and
       removing all capacitance of the main-string nets reached only 11.16 ns (N42).
     - Project row string_tap_tau on the extracted string at every corner (8.82 ns at slow_hot).
   * - D5
     - Extracted comparator: the 20 mV threshold step read 18.7 to 19.5 mV, because the held
       threshold nodes carry 1.95 fF to the tail against 0.60 fF on the held signal nodes. Under it,
       the threshold pair's weight follows the signal's common mode by about 0.16 mV per mV on the
       schematic as on the drawn cell.
     - moderate
     - Fixed. Each side's held signal and threshold gates share their charge before a delayed tail
       turns on, so the decision is on the sum of each side's two inputs whatever their common
       mode. The threshold nodes' crossing under the quad and the latch nodes' lines are drawn so
       that the held threshold nodes stay matched, since the sharing halves the signal at the gates
       and doubles the weight of any uneven kick (N45, N47).
     - Project row comparator_threshold_step on the extracted comparator at every corner, with the
       signal 15 mV under VMID (19.97 to 20.41 mV), and the same bench with the signal 15 mV over
       VMID, run by hand (20.03 to 20.34 mV, N47).
   * - D6
     - CI took 201.5, 212.6 and 181.2 min of CPU in three runs on 8 cores, against the aim of
       200 min, the last two with the same figures, because runs of one deck on this machine differ
       by up to a quarter. With the charge-sharing comparator it took 238.9 min, and each
       whole-macro run about 11 % more than before in a side-by-side run (N47), then 323.8 min
       with the same circuit and decks.
     - serious
     - Not fixed. KLU in the settle fixture, wake and stability benches and a 2 ns ceiling in the
       power bench saved 5.7 min with the same figures (N46). Solver settings that save a fifth of a
       whole-macro run move its 128-code means by one code (N48). A cheaper circuit in the
       whole-macro runs of the agree and convert benches (141.8 min) is still to be found.
     - The CPU line that ``.ci/run`` prints, recorded in the README's run-time table.
   * - D7
     - The trim rejected good parts as "trim span" after converting first (2 of 1,000 at tt).
     - minor
     - Span read from triangle-weighted means (N49).
     - Project row trim_rejects, 200 trims a sample from converted states.
