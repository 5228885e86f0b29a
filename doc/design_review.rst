Design review findings
======================

These tables keep the findings against the mixer's plan, each with its failing case, its severity, the fix or the reason for none, and the test or run that covers it. A finding whose part is not built yet stands in ``signoff/pending`` under the row named in the last column, with the rule that the part must follow.

Review of the plan
------------------

The plan went through one review before any design work began. The reviewers worked concrete cases by hand and with small ngspice runs of a schematic of the proposed mixer, with ideal bleeder sources and no layout, so their figures show mechanisms and sizes, not the final design's figures. The plan was fixed as the table states, and no requirement or limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Finding
     - Finding and failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 1
     - The LO drive sets the core current. A 0 dBm source of 50 ohm on an unterminated gate swings it by 0.63 V peak, and at tt the core then draws 2.4 mA instead of its quiescent 0.46 mA. The IF node drops to 0.29 V and the gain to -12 dB. Across the DAC's range of 0.6 to 1.4 times nominal, one step moves the LO-driven current by only 0.4 percent.
     - critical
     - Each LO input is terminated on chip in 50 ohm, which leaves about 0.32 V peak on the gate. The quad, the load, the bleeder and the DAC range are sized from the mean current with the LO applied. For each CI corner the sizing prints the lowest node voltages and the IF DC level at the LO peak.
     - the sizing at the LO-applied operating point, which prints the lowest node voltages and the IF level at each CI corner (``doc/sizing.md``, ``test_predicted_current_against_ngspice``); the 50 ohm LO terminations of this fix are gone, since finding 17 showed that no LO bias reached the gain row at 125 C with them, and the unterminated gate with its coupling capacitor and bias resistor now takes the full swing; the conv bench that prints idd_ma and vif_dc_v stays open under ``mixer:spec:supply_current``
   * - 2
     - Nothing holds the IF DC level. With the bleeder in open loop and a 5 kohm load, the gain falls to -14 dB at ff_cold_high and to -31 dB at ff_hot_high with the IF node near 0.3 V, while ss_cold_low pushes the node above the supply. With a 10 kohm load, a bleeder error of 20 uA shifts the IF level by 0.2 V.
     - critical
     - A common-mode loop senses the mean of the IF nodes through rppd resistors and drives the bleeder gates. Its phase margin must be at least 45 degrees, and its settling is checked at the five CI corners.
     - pending row ``mixer:spec:conversion_gain`` until the common-mode loop and its cmfb bench, an .ac loop gain and a start-up transient at the CI corners, exist
   * - 3
     - The tank does little for the distortion row. With lo_180 and lo_270 each moved by 2 degrees, the ratio at tt is -28.2 dBc with the tank tuned and -28.3 dBc with Le shorted. The RF pair's source of about 60 ohm loads a node whose reactance is about 150 ohm, so the network Q is near 1.5. The way the phase error is defined moves the figure by 3 dB on its own.
     - critical
     - The sizing aims for a network Q of at least 3 by trading C_e, Le and the RF transconductance together, and it predicts the ratio from a large-signal transient on the schematic before layout. The row's error is lo_180 alone, moved by 2 degrees, which is the phase that the planted 5 degree fault moves.
     - row lo_ratio_cs, which already names lo_180 alone, open under ``mixer:spec:lo_ratio_cs`` until the conv bench exists, and the LO ratio from the sizing's transient on the schematic at the five CI corners, printed beside its target by ``aalsize size`` (``doc/sizing.md``)
   * - 4
     - Mismatch lets 2f_LO through to the IF port. The sigma of the VT difference in the RF pair is about 2.4 mV, and an offset of 2 mV already gives -20 dBc of 2f_LO at the IF, where the row asks for -30 dBc in each of the 30 samples.
     - major
     - A cap_cmim of 1 to 2 pF across the IF outputs brings the residue to about -34 dBc at an offset of 5 mV, for a gain loss of 0.2 dB.
     - the IF cap_cmim, sized by ``aalsize size`` for a differential pole at 120 MHz and drawn in the schematic and the layout, and rows if_2flo_mc and if_flo_mc, open under ``mixer:spec:if_2flo_mc`` and ``mixer:spec:if_flo_mc`` until the conv bench exists
   * - 5
     - The CI time does not close. With a calibration inside every bench, probe windows of 100 ns and separate decks for conversion and distortion, the mismatch stage alone takes about 81 minutes on 2 cores. A 200 ns transient of the full schematic costs 18 s of one core.
     - critical
     - One conv deck per corner and sample calibrates once and then measures every conversion figure. The probes use a test IF of 50 MHz with 20 ns windows, at most three per run, and only the probed nets are saved. The budget table is rebuilt from single-core times on the extracted netlist.
     - the stage times in the CI log, once the conv bench exists. Until then its rows stay open, the mismatch stage's under ``mixer:spec:lo_ratio_cs_mc``, ``mixer:spec:if_flo_mc`` and ``mixer:spec:if_2flo_mc`` and the corner stage's under ``mixer:spec:conversion_gain``, ``mixer:spec:supply_current``, ``mixer:spec:lo_ratio_cs``, ``mixer:spec:if_flo`` and ``mixer:spec:if_2flo``.
   * - 6
     - The tank rule yields a spiral that cannot be built. Sized from the bare drain capacitance, about 105 fF with the bank, Le comes to about 42 nH and 298 um across, and the two spirals fill a box of 0.34 mm2. The same rule drives the quad into triode, and the gain peak lies about 17 percent away from the bare LC resonance.
     - major
     - A fixed cap_cmim of about 200 fF at each LO drain node brings Le near 10 nH, about 0.085 mm2 each and a box near 0.25 mm2 for the pair. The sizing works at the gain peak of the loaded L-section, and the bank spans plus and minus 13 percent.
     - the fixed cap_cmim at e_p and e_n, now sized by ``aalsize size`` for the gain peak of the loaded L-section at 2f_LO, the area row, which signoff measures against its limit of 300000 um2, the spiral model's tests ``test_mohan_against_segment_sum`` and ``test_python_against_ngspice`` in ``tests/test_spiral.py``, and ``test_predicted_resonance_against_ngspice`` and ``test_predicted_resonance_against_the_extracted_netlist``. The bank's range stays open under ``mixer:spec:trim_cap_step`` until the trim bench exists.
   * - 7
     - A planted fault can be absorbed or undone. The bank and the calibration recover an error in Le from -14 to +18 percent, and re-sizing Le from the extraction undoes a larger one. Halving the RF pair raised the gain at ff_hot_high through the IF level. The 5 degree fault fails at one corner only while that corner's margin lies between about 1 and 5 dB.
     - major
     - The patches apply after sizing and re-sizing, to the schematic and the layout, and each is sized from the tool's predicted effect at each CI corner, which is recorded. A fault that the design's margin defeats stays in as a listed miss, and the design is not weakened to catch it.
     - signoff's faults check, with the predictions in each fault's report, open under ``faults:planted`` until the five fault entries exist
   * - 8
     - The trim bench cannot see register codes in .ac. d_cosim resets its outputs at the start of each analysis, so every cap code gave the same resonance. A register updating on the load strobe's own edge stayed at zero under Verilator. A step judged without its sign would pass a shorted bit whose code step reverses the resonance by about 7 percent.
     - major
     - The resonance of each cap code comes from .ac runs with the code set by alterparam. One transient loads every code through the register. The register is clocked on clk alone, with load as an enable, and every step keeps its sign.
     - row trim_cap_step, which judges the step with its sign, open under ``mixer:spec:trim_cap_step`` until the trim bench exists, the shorted cap bit fault, open under ``faults:planted``, and the register's Icarus tests, open under ``trim:register`` until the register exists
   * - 9
     - The reference uses up the DAC range. An rppd resistor into a diode-connected NMOS gives 0.72 times the nominal current at ss_hot_low and 1.36 times at ff_cold_high, so even the top code only restores the nominal current at the slow corner.
     - minor
     - A constant-gm reference on rppd with a start-up circuit, and a DAC range set from the corner spread of the current with the LO applied.
     - pending rows ``mixer:spec:supply_current`` and ``mixer:spec:trim_dac_step`` until the reference with its test over the CI corners and its start-up transient, the DAC and the trim bench exist
   * - 10
     - The spirals' substrate capacitance was counted twice in the own extraction, once in the model and once as wiring. That is about 45 fF at each end, and it moves the resonance by about -5 percent.
     - minor
     - The substrate branches stand in one place in each netlist. The own extraction sets the model's switch parameter that leaves them out and carries the same capacitance as wiring.
     - ``test_substrate_branches_stand_once`` in ``tests/test_extract.py``, which asserts ``substrate=0`` on both spirals and the model's substrate capacitance as wiring at each of the four spiral ends. The .ac on the extracted netlist is ``test_predicted_resonance_against_the_extracted_netlist`` in ``tests/test_sizing.py``.
   * - 11
     - The calibration could void its own run or pick the wrong code. Gain is not monotonic in the bias, with 2.35, 1.02 and -7.2 dB at 0.50, 0.55 and 0.60 V at tt. ngspice's ``fourier`` fails on a span of exactly one period, and signoff judges every value printed under a figure's name.
     - major
     - The calibration scans a bounded range around the predicted code and takes the FFT in Python from data saved from before the window. Probe readings are printed under ``cal_`` names, and the probe measurements are listed in ``may_fail``.
     - pending row ``mixer:spec:conversion_gain`` until the calibration with its unit tests on a non-monotonic case and the conv bench exist

Second review of the plan
-------------------------

These cases came from a reading of the plan and the specification, without simulation. None of the parts they concern (calibration, the twotone, trim and cmfb benches) exists yet, so none has been simulated here either.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Finding and failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 1
     - Only the conv deck calibrates, and twotone has no way to receive its code. A part could then pass the gain row at one code and the IIP3 row at another, although it holds one code at a time.
     - major
     - twotone runs with the code that conv chose for the same corner and sample, prints it, and fails when it differs.
     - pending row ``mixer:spec:iip3`` until the twotone bench exists
   * - 2
     - The calibration starts from the code predicted for the process corner, which a production test cannot know. Supply alone also gives the corner away in CI, since 1.08 V always comes with ss and 1.32 V with ff.
     - major
     - The start code is mapped from measured supply, temperature and supply current only, with one mapping for every process. ff at 1.08 V and ss at 1.32 V join the corners that use it.
     - pending rows ``mixer:spec:conversion_gain`` and ``study:corners``
   * - 3
     - The .ac runs (common-mode loop gain, tank resonance) linearise the mixer with the LO off, where the core current is a fraction of its LO-on mean. The bleeders may then be off and the RF pair's transconductance, and with it the network Q and the resonance, far from their working values.
     - major
     - Every .ac run first shifts the LO gate bias until the core current equals the LO-on mean at that corner and code. The common-mode loop is also checked with a current step in a transient with the LO applied.
     - the .ac benches of ``aalsize size`` and ``tests/test_sizing.py``, which set the quad's gate to the bias that draws the LO-on mean current; the trim bench's .ac and the loop's current step stay open under ``mixer:spec:trim_cap_step`` and ``mixer:spec:conversion_gain``
   * - 4
     - DAC monotonicity and DNL are judged only at the corners, where the binary mirror legs match perfectly. With 8 percent sigma on a unit leg, the step from code 7 to 8 has a sigma of about 0.31 LSB.
     - major
     - The rows ``trim_dac_step_mc`` and ``trim_dac_dnl_mc`` over 30 mismatch samples stand in ``signoff/mixer.toml`` beside the locked rows.
     - those two rows, open in ``signoff/pending`` until the trim bench exists
   * - 5
     - Each corner is calibrated afresh, so no row tests a code that is held while temperature or supply moves, as it is in a real part.
     - major
     - Each process corner and sample is calibrated once at 27 C and 1.2 V, and the conv and twotone rows are measured at the extremes with that code held.
     - pending row ``mixer:spec:conversion_gain`` until the conv bench exists

Review of the sizing step
-------------------------

The plan for the sizing step was reviewed once more, with short ngspice probes of the core at its first sizes. The plan was fixed as the table states, and no requirement or limit was eased. ``doc/sizing.md`` gives the figures of the sizing that answers each finding.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Finding
     - Finding and failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 12
     - A network Q of 3 does nothing for the distortion row. The probe read -33.5 dBc tuned against -32.9 dBc with Le shorted at tt, and the tank raised the tail's 2f_LO amplitude to 2.6 mA on a mean of 1.46 mA, so the current into the RF pair reversed every cycle and v(cs) clipped the 2f_LO swing.
     - critical
     - Q of 3 is no target. The sizing holds the 2f_LO amplitude into the RF common source below its mean at every CI corner with a stated margin, steers by the large-signal transient, and measures the tank with Le tuned against Le shorted.
     - ``aalsize size`` aims each corner's quad bias at a modulation of 0.8 and reports the simulated modulation against the bound of 0.9 at the five CI corners (``test_modulation_and_headroom_are_reported_at_every_corner``, ``test_rules_break_just_past_each_limit``), and the Le-shorted ratio at tt and ss_hot_low. The network_q target left the specification.
   * - 13
     - The tank's swing takes the quad out of saturation. v(e_p) fell to 0.15 V at tt, 0.21 V at ss hot and 0.11 V at ff cold against a VDSAT of 0.28 V, and the swing cut the mean current by 8 to 14 percent, which a table lookup at a fixed VDS misses.
     - major
     - The quad is judged as a switch, by its current loss at the LO peak. The RF pair and the bleeders must stay in saturation. The modulation bound also bounds the swing, and the current prediction includes it.
     - the headroom columns of ``aalsize size`` at the five CI corners (lowest v(e_p) and v(cs_p), IF level, VDS less VDSAT of the RF pair and the bleeder, the quad's loss against a VDS of 0.5 V with its bound of 35 percent), and ``test_predicted_current_against_ngspice``, whose table prediction carries the swing at e_p
   * - 14
     - The Q formula overstates the network. An .ac run peaked at a current gain of 2.20 where the formula gave 2.98, and doubling the RF width gave 2.18 against 3.9. The spiral model had no temperature term, while aluminium gains about 35 percent of resistance at 125 C.
     - major
     - The network's current gain comes from an LO-on .ac with the common-source capacitance. The spiral model takes the kit's TC1 and states Q at 27 C and 125 C.
     - the .ac at tt in ``aalsize size`` and ``test_predicted_resonance_against_ngspice``, the spiral tests at 125 C in ``tests/test_spiral.py`` and the figures in ``doc/spiral.md``
   * - 15
     - A fixed bleeder gate leaves the IF level undefined. A PMOS sized for 1.22 mA at tt carried 0.43 mA at ss hot and 3.3 mA at ff cold on the same gate voltage, and at tt a current error of 15 percent moves the IF by about 0.45 V.
     - major
     - Until the common-mode loop exists the benches drive vb_bleed from an ideal common-mode servo and print the vb_bleed that each corner needs, which becomes the loop's range.
     - the servo of ``templates/benches/mixer_tran.spice.j2`` and the vb_bleed column of ``aalsize size``; the loop itself stays open under ``mixer:spec:conversion_gain``
   * - 16
     - The sizing had no line in the CI budget. Its operating points, headroom runs and LO-ratio transients cost about 250 to 330 s of one core, and a retarget test repeats them.
     - minor
     - A sizing stage of 5 minutes on 2 cores joins the budget, the retarget test sizes without the transient steering, and CI reports the stage's time.
     - the sizing stage of ``.ci/run`` with its time, and ``tests/test_retarget.py``, which sizes ``specs/shmixer_narrow.toml`` with ``--no-steer``

Review of the trim step
-----------------------

The plan for the trim step was reviewed after the sizing had landed. Findings 17 to 20 came from running the landed tool on new specifications and from probes of the sized core, with each LO phase at +6 dBm into the 50 ohm termination standing for the swing of an unterminated gate. Findings 21 to 24 came from one reviewer who ran the sizing's own benches, a constant-gm reference of kit devices and small decks. Findings 25 and 26 came from probes of the sized core's own extracted netlist. The plan was fixed as the table states, and no requirement or limit was eased. Findings 18, 19 and 20 are repairs of the tool and are covered. Findings 17, 21 and 24 are covered by the sizing for the full LO swing, its held-code window study and the seeded mismatch bench, and findings 25 and 26 by the balanced LO routing, the extraction symmetry check and the reduced post-layout netlist. The others belong to parts of the trim step that are not built yet and stand in ``signoff/pending`` under the rows named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Finding
     - Finding and failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 17
     - The 50 ohm LO termination halves the gate swing to 0.32 V peak, and no LO bias then reaches the gain row at 125 C. The best gain over the bias was 2.39 dB at ss_hot_low and 2.78 dB at ff_hot_high, because the modulation fell as the quad conducted over more of each cycle. With the swing of an unterminated gate the same core gave 7.0 to 11.9 dB at the five CI corners.
     - critical
     - The LO input is no longer matched. The sizing chooses the LO coupling capacitor and bias resistor for the gate's capacitance, re-balances the quad for the full swing and prints the LO input impedance.
     - the LO input of ``aalsize/mixer/size.py``, a coupling capacitor of ten times the gate net's capacitance and a bias resistor for a time constant of two LO periods, with ``test_lo_input_hand_calculation``, ``test_lo_network_for_its_gate`` and ``test_gate_amplitude_against_the_transient`` in ``tests/test_sizing.py``; the sizing's conversion transients at the five CI corners in ``doc/sizing.md``, which reach the 4 dB target at every one; the row ``mixer:spec:conversion_gain`` stays open until its bench exists
   * - 18
     - The tables stand at one finger width while the devices use others. ID/W of sg13_lv_nmos at VGS 0.45 V and VDS 0.6 V (tt, 27 C, L 0.13 um) is 2.3, 2.8, 3.8, 4.9 and 6.2 uA/um for single fingers 1, 2, 5, 10 and 20 um wide, while the tables stood at 5 um fingers and the quad was drawn with 1.97 um fingers.
     - major
     - The tables carry the finger width as an axis, and each lookup names it.
     - the ``finger_um`` axis of ``aalsize/tables.py`` with the quad at 2 um fingers and the RF pair and bleeders at 5 um, ``test_two_micron_fingers_against_direct_op``, ``test_finger_width_moves_the_current_density`` and ``test_finger_width_off_the_table_fails`` in ``tests/test_tables.py``, and ``test_predicted_current_against_ngspice`` with the error before and after in ``doc/sizing.md``
   * - 19
     - A retargeted LO plan stops the sizing. With f_LO 1.235 GHz, f_RF 2.48 GHz and f_IF 10 MHz it ended in "the window of 1e-07 s holds 123.5 periods", because every window was one IF period.
     - major
     - Windows and settling times are whole multiples of the grid period of the tones a bench drives, the reciprocal of the greatest common divisor of their frequencies (200 ns here for the conversion transient). A grid longer than four IF periods is refused with its period.
     - ``test_windows_of_two_plans_against_a_hand_calculation``, ``test_grid_of_four_if_periods_passes_and_of_five_fails``, ``test_plan_on_a_five_megahertz_grid_sizes`` and ``test_plan_on_a_five_megahertz_grid_runs_the_ratio_transient`` in ``tests/test_retarget.py``, on ``tests/cases/shmixer_lo_1235.toml``
   * - 20
     - Sizes can belong to another specification. After ``aalsize --spec specs/shmixer_narrow.toml size``, ``make`` found nothing to do and drew the narrow sizes as the default, after a default build ``make SPEC=specs/shmixer_narrow.toml`` did not size again, and a target misspelt as ``cg_gain_db`` was silently ignored.
     - major
     - The sizes file is named after its specification and holds the digest of its text, which every reader checks. make tracks the specification in use. Unknown sections and keys are errors.
     - ``tests/test_make.py``, which runs make in both orders on a copy of the project, the wrong-digest and wrong-specification cases of ``tests/test_sizes.py``, and the unknown-key, unknown-section, wrong-kind and missing-entry cases of ``tests/test_spec.py``
   * - 21
     - A held code fails at one extreme. The LO-on current at a fixed ``vb_lo`` changes little with temperature, while a diode replica on the quiescent reference current moves by about -0.8 mV/K. A code calibrated at ss and 27 C and held gave -29.0 dBc at -40 C, or 0.88 dB at 125 C.
     - critical
     - ``vb_lo`` comes from a replica at the LO-on current density, or an equivalent whose temperature coefficient the sizing chooses. For each process the sizing derives the 27 C window that a held code needs at both extremes and proves it with held-code runs.
     - ``make window`` (``aalsize/mixer/window.py``), whose committed result ``doc/shmixer_window.toml`` gives each process's 27 C window at the chosen temperature coefficient, the held-code transients at each window's centre that ``make size`` runs in CI, ``test_the_held_code_holds_every_target_at_each_window_centre`` and the study's unit tests in ``tests/test_window.py``; the bias cell that gives ``vb_lo`` that coefficient stands under ``bias:cell``
   * - 22
     - A DAC that scales the current of a weak-inversion replica makes logarithmic steps. At ss_cold_low no base leg met both DAC rows, with a DNL of 1.09, 0.64 or 0.46 LSB against a smallest step of 0.48, 0.39 or 0.33 percent for 4, 8 or 12 units.
     - major
     - The DAC adds uniform voltage steps, its code's mirror current flowing in an rppd in series with the replica.
     - pending rows ``bias:cell``, ``mixer:spec:trim_dac_step``, ``mixer:spec:trim_dac_dnl`` and their 30-sample rows
   * - 23
     - ``vb_lo`` settles too slowly for the trim bench. A replica near 1.4 uA charges the four LO coupling capacitors, sized for the 50 ohm termination, through the bias resistors, and one code step reached 90 percent after 1.24 us.
     - major
     - The coupling capacitors are sized again for the unterminated gate, and the ``vb_lo`` output is buffered or low enough in resistance to settle within a few LO periods. The trim bench states its settling per code.
     - the LO coupling capacitors, sized again for the unterminated gate at 0.73 pF with bias resistors of 2.08 kohm, which give the gate network a time constant of two LO periods (``doc/sizing.md``, section LO input); the ``vb_lo`` output and the trim bench's settling per code stand under ``bias:cell`` and ``trim:register``, and the DAC rows under ``mixer:spec``
   * - 24
     - A seed in the control section does not fix a mismatch sample. With ``setseed 7`` in ``.control`` the first draw changed from run to run and ``reset`` drew another, while ``.option seed=7`` in the deck, as signoff writes it, repeated the draw and held it across alterparam and reset.
     - major
     - Every own mismatch run seeds its deck with ``.option seed``, and a test prints one device's current before and after the calibration's handover and fails if it changes.
     - ``tests/test_mismatch.py`` on the pair bench of ``aalsize/mismatch.py``, from which every own mismatch run takes its library and seed lines: the sample holds across alterparam and reset at every process and repeats with the same seed, another seed draws another sample, and ``setseed`` in the control section leaves the first draw unfixed and seeds only the next reset; ``make mc`` and the 30-sample rows stand in ``signoff/pending``
   * - 25
     - The layout unbalances the LO pairs. On the own extracted netlist at tt the LO ratio was -28.8 dBc with no phase error against -91.8 dBc on the schematic, and -24.6 dBc with ``lo_180`` at 2 degrees, since ``e_p`` took 2.82 fF from ``g_lo_0`` and 0.60 fF from ``g_lo_180``, and several such pairs added.
     - critical
     - The LO routing is drawn so that every victim net sees the same coupling from both phases of a pair, an own check bounds each paired difference in the extracted netlist, and the LO-ratio transient runs on the extracted netlist at tt in CI.
     - the channel shields and the drain stacks of ``doc/shmixer.md`` (section LO routing); ``make check-extraction`` (``aalsize/mixer/coupling.py``) with the bounds of ``make coupling`` and ``tests/test_coupling.py``, which fails the couplings of the unbalanced layout; ``test_extracted_lo_ratio_at_tt`` in ``tests/test_post_layout.py``, which holds the reduced extracted netlist at tt to -44 dBc with no phase error and to within 1 dB of the schematic at 2 degrees
   * - 26
     - The extracted netlist is about 30 times slower than the schematic. Its 490 finger instances and 4489 resistors cost about 1.9 ks of one core per simulated microsecond, against the 46 s the budget assumed, and the plan's post-layout benches would need about 21 core-hours.
     - critical
     - The cost of the post-layout netlist is a designed figure, measured in CI. Each reduction of the own extraction is held against the full netlist at tt within stated bands, and the budget table is rebuilt from measured single-core times.
     - the reduced netlist of ``aalsize/reduce.py`` with ``tests/test_reduce.py``; ``make check-reduction`` in CI (``aalsize/mixer/postlayout.py``), which holds the reduced netlist to the full one at tt in gain, LO ratio, supply current and resonance and prints the seconds per simulated microsecond of each netlist; the budget table of ``doc/ci.md``, and ``budget:ci`` in ``signoff/pending`` for what does not fit

Review of the full-swing landing
--------------------------------

Findings 27 to 34 came from probes of the landed full-swing design: its own benches on the schematic and on the own extracted netlist, 30 fixed-seed mismatch samples, a two-tone deck, a random draw of direct .op points against the tables and a draw of one-line mutations against the tests. Findings 32 to 34 are repairs of the tool and are covered, and findings 28 to 31 are covered by the sizing's mismatch, two-tone and LO-drive runs. The others belong to parts that are not built yet and stand in ``signoff/pending`` under the rows named, with the issue that builds each. Findings 35 to 39 came from one reviewer's reading of the plan as fixed for findings 27 to 34, with the landed tree, and their figures are estimates from a model fitted to finding 28 and from the kit tables, not simulations.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Finding
     - Finding and failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 27
     - The held code fails after extraction. At 125 C and 1.08 V the extracted gain was 2.70 to 2.97 dB against 5.25 to 5.62 dB on the schematic, and wire resistance cost about 1.2 dB at tt.
     - critical
     - Low-resistance RF gate, IF and e wiring, and the sizing's steering and held-code transients run again on the reduced extracted netlist, with re-sizing in bounded passes.
     - the issues "Balanced LO routing after extraction, and a post-layout netlist that CI can afford" and "The sizing closed on the extracted netlist"; rows ``mixer:spec:conversion_gain`` and ``mixer:spec:lo_ratio_cs``
   * - 28
     - The LO ratio fails over mismatch. At tt with the held code, 30 samples with ``lo_180`` at 2 degrees gave a worst of -29.3 dBc, and 4 samples failed at one sign of the error or the other.
     - critical
     - The quad's gate area is chosen from the kit's mismatch so that 30 samples meet the ratio target at both signs.
     - ``make area`` (``aalsize/mixer/area.py``), whose committed result chose the quad of 0.5 um, 8 um wide in four fingers per unit (``doc/sizing.md``, section Quad area over mismatch); the 30 samples at the held tt code in every ``make size``, judged against the limit with 1 dB to spare by ``tests/test_goals.py`` and held to the vector sum of the phase and mismatch terms by ``test_the_mismatch_samples_add_to_the_phase_term_as_vectors``; the target of -33 dBc stays missed and is stated under ``mixer:spec:lo_ratio_cs_mc``
   * - 29
     - IIP3 has no bench in the sizing and little margin, -5.15 dBm at ss_cold_low against the target of -5 dBm.
     - major
     - A two-tone transient in the sizing at the CI corners, and the RF pair's gm/ID chosen for it.
     - the two-tone bench and ``aalsize/measure/twotone.py`` with ``tests/test_twotone.py`` on a cubic of known IIP3; the two-tone transient at every CI corner with its process's held code in every ``make size``, judged against the target, and ``test_two_tone_at_the_held_tt_code_against_a_second_plan``; the signoff bench stands under ``mixer:spec:iip3``
   * - 30
     - The gain hangs on the LO amplitude. A source 20 percent weaker gave 2.67 dB at tt with the held code, against 7.85 dB.
     - major
     - Gain, ratio and IIP3 printed at 1 dB below and above the nominal LO power.
     - ``make lo-drive`` (``aalsize/mixer/drive.py``) and its committed page ``doc/shmixer_lo_drive.md``, with ``tests/test_drive.py``; the datasheet stands under ``views:datasheet``
   * - 31
     - LO amplitude imbalance costs as much as phase error. One phase at 0.95 of its amplitude gave -25.4 dBc with no phase error.
     - minor
     - The datasheet states the amplitude balance that the ratio row needs.
     - the ratio with ``lo_180`` 0.2 and 0.5 dB weak and the balance search at the worst mismatch samples (finding 44) on the page of ``make lo-drive``; the datasheet stands under ``views:datasheet``
   * - 32
     - The tables interpolated weak-inversion current linearly between -40, 27 and 125 C. ID/W at ss, 60 C, VGS 0.373 V, L 0.13 um was 76 percent above a direct .op.
     - major
     - More table temperatures, and the currents blended in their logarithm between them.
     - the tables at seven temperatures with the blend of ``doc/tables.md``, and ``test_built_lookup_between_grid_points_against_direct_op`` in ``tests/test_tables.py``, which holds 40 drawn points per device and corner and the two points of the finding within 5 percent in ID/W and 3 percent in gm/ID
   * - 33
     - An unreachable target is sized silently. A specification asking 30 dB of gain ended ``aalsize size --no-steer`` with status 0, and a zero IF load was refused with a message about the plan's frequencies.
     - major
     - Every target printed against its prediction and steered figure, a missed target named with a non-zero status, and each refusal naming its own key.
     - the targets table of ``doc/sizing.md`` (section Targets) with ``tests/test_goals.py``, among them ``test_a_target_the_sizing_cannot_reach_stops_it_and_is_named`` and ``test_make_stops_before_drawing_a_missed_target``; ``test_zero_negative_or_reversed_value_is_refused_by_its_key`` and ``test_zero_if_load_stops_the_sizing_by_its_key`` in ``tests/test_spec.py``
   * - 34
     - A draw of one-line mutations of the new code left 15 survivors, among them the RF replica biased for half the core current, a last steering step never simulated, the table deck at half its labelled finger width and a digest compared on its first 12 digits.
     - major
     - A case for each survivor.
     - in ``tests/test_window.py`` the cases on repeated sweep values, the ratio run at the extremes, both ends of the grid, the sweep over every coefficient's held values and the DAC centred on the windows' span; in ``tests/test_sizing.py`` the schematic gate amplitude without wiring, the 55 fF of LO gate wiring, the 20 mV steering step, the faked steering run's last simulated bias and gate check, and the corner ``vb_rf`` at the core current; in ``tests/test_sizes.py`` the missing digest key and the last-digit digest; in ``tests/test_tables.py`` the deck's instance width and the header's finger count
   * - 35
     - The CI budget could not carry the new sizing runs. Five two-tone runs cost about 775 core-seconds on the schematic, each candidate quad area about 585, the post-layout pass had no line, and the trim DAC line asked 32 s per simulated microsecond, half the schematic's cost.
     - critical
     - The closures run outside CI and are committed with the digest of what they belong to, and CI confirms them with a fixed set of runs. The reduced netlist is accepted at 150 s per simulated microsecond. The CI plan of 80 minutes that this fix first set is withdrawn by finding 40.
     - ``make area``, ``make window``, ``make lo-drive`` and ``make coupling`` outside CI with their committed records (``doc/ci.md``), and ``make check-reduction``, which prints the cost of each netlist against the goal of 150 s per simulated microsecond; the sizing's transients stay in CI until signoff's benches replace them (finding 40)
   * - 36
     - A post-layout pass that re-sizes makes the committed window stale or closes a cycle through the layout, and the schematic's ss window is empty once about 2.5 dB of gain is lost, since 4 dB needs about 0.37 V of ``vb_lo``, where the ratio is -32.2 dBc, above the DAC's top code of 0.299 V.
     - critical
     - Numbered records a pass apart, so that no pass rewrites sizes that an earlier drawing used, and the windows and DAC range derived again on the extracted view.
     - the post-layout sizing, not built yet; the gain lost after extraction stands in the misses below and keeps ``mixer:spec:conversion_gain`` open
   * - 37
     - Three times the quad's area gives a worst of 30 samples near -30.9 dBc, short of the -33 dBc target, which needs 15 to 20 times the area. That width adds about 450 fF at each e node and takes the gate's share of the LO from 0.888 to about 0.78.
     - critical
     - The budget adds the phase and mismatch terms as vectors, bias and area are chosen together with their capacitance counted, longer gates are considered, and the worst sample meets the limit with 1 dB to spare.
     - ``make area`` and finding 28's tests; the target of -33 dBc stays missed and is stated under ``mixer:spec:lo_ratio_cs_mc``
   * - 38
     - A replica of the LO devices at their LO-on density sits at 0.61 V (tt), 0.66 V (ss) and 0.55 V (ff) at 27 C and moves by -0.45 to -0.52 mV/K, far above the held-code windows of 0.13 to 0.33 V.
     - critical
     - The ``vb_lo`` generator is specified by its output, the window level and the chosen coefficient, for example a replica VGS less a constant-gm current in rppd.
     - ``bias:cell``
   * - 39
     - Every transient starts with the LO off and the common-mode loop at its rail. About 7 pF of bleeder gate must slew 0.5 V when the LO starts, about 40 ns at 100 uA, inside the benches' 40 ns of settling.
     - major
     - Every deck presets ``vb_bleed`` and the IF nodes at their LO-on values with ``.ic``, and the loop's recovery from the LO-off point is checked within the benches' settling.
     - ``bias:cell``

Review of the post-layout landing
---------------------------------

Findings 40 to 50 came from probes of the landing of the balanced LO routing and the reduced post-layout netlist: a clean-clone CI run, the sizing's benches on the schematic and the reduced extracted netlist, a designer's runs of the mismatch, two-tone, compression and LO-imbalance claims, random draws of table points and layout faults, bad specifications and a retarget tried as a new user would. Findings 51 to 55 came from one reviewer's reading of the repairs and of the conv and twotone benches as planned, with small ngspice decks of its own. The repairs of findings 40 to 50 are covered here. Findings 51 to 54 belong to signoff's conv and twotone benches, which are not built yet, and stand under the rows named.

A draw of 30 one-line mutations of the code new since the full-swing landing left 14 survivors. Each now has a test that fails with the mutation and passes without it. They are the parallel resistors, the elimination degree and the junctions of merged fingers in ``tests/test_reduce.py``, the residue target of two unequal rows in ``tests/test_goals.py``, the cost of a ratio run over its settling in ``tests/test_post_layout.py``, the products against the weaker fundamental in ``tests/test_twotone.py``, each sample's worse sign in ``tests/test_sizing.py``, a zero or NaN bound and the bound's order of arguments in ``tests/test_coupling.py``, a supply range of one point in ``tests/test_spec.py``, the chord of a two-point axis in ``tests/test_tables.py``, an area at its bound in ``tests/test_area.py`` and the level of the weaker fundamental in ``tests/test_drive.py``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Finding
     - Finding and failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 40
     - The CI plan of 80 minutes on 2 cores eased the specification, which says that CI ends within 60 minutes. With signoff's benches at the reduced netlist's cost the plan came to about 62 minutes.
     - critical
     - CI within 60 minutes on 2 cores. The sizing's steering, held-code, 30-sample and two-tone transients leave CI in the same change that adds signoff's benches.
     - ``doc/ci.md``, which gives the stage times of the last clean-clone run against the budget on 2 cores, and ``.ci/run``, which prints its elapsed minutes against 60 at its end; the stage times with the benches belong to the conv and twotone benches
   * - 41
     - The reduced netlist merges drawn fingers into one instance with ``m``, while the kit draws w and l once per instance. Over 600 samples of one RF-pair device the spread of VGS at a fixed current was 1.14 mV as the schematic draws it, 1.14 mV with one instance per drawn unit as the reduction writes it, 1.96 mV merged into one instance and 0.70 mV with the full extraction's separate fingers.
     - major
     - The reduced netlist, not the full extraction, carries the mismatch samples, and the reduction keeps one instance per drawn unit.
     - ``tests/test_reduced_mismatch.py``, which draws one RF-pair device and one quad device as the schematic and the reduced netlist write them, 1000 copies in one deck each, and holds the spreads within 10 percent, with ``test_an_rf_device_merged_into_one_instance_fails_the_bound`` and ``test_the_reduction_keeps_one_instance_per_drawn_unit``; ``doc/shmixer.md``, section Post-layout netlist
   * - 42
     - The extraction check's bounds for couplings into the IF nodes followed the LO ratio only. An added 3 fF from ``g_lo_270`` to ``if_p`` passed, and 10 fF from ``g_lo_0`` to ``if_p`` failed only through the bound of the load's nets, while the IF residue rows judge exactly that path.
     - major
     - The bounds of the IF nodes also come from conversion probes of the IF residues, and the IF port's difference of both nodes has a row of its own.
     - ``make coupling`` and ``doc/shmixer_coupling.toml``; ``test_added_coupling_fails_where_the_probe_puts_the_residue_above_its_target`` (3 fF passes at -37.66 dBc, 10 fF fails at -27.41 dBc, 1 fF into ``e_p`` passes), ``test_if_nodes_favouring_opposite_phases_add_at_the_port`` and ``test_residue_of_a_coupling_against_a_second_simulation`` in ``tests/test_coupling.py``
   * - 43
     - The guard-ring check read the ring as Activ and pSD only. A GatPoly strip 130 nm to 1 um wide across the ring, which blocks the p+ implant there, passed in 12 of 12 draws.
     - major
     - The ring is ptap not covered by GatPoly, nor by NWell.
     - ``test_ring_cut_by_poly_fails`` on each of the four sides, ``test_ring_cut_by_a_well_fails`` and ``test_ring_under_poly_short_of_its_width_passes`` in ``tests/test_layout_check.py``
   * - 44
     - LO amplitude imbalance and mismatch add. With 0.15 dB of imbalance on one phase, -2 degrees and seed 25 the ratio was -29.44 dBc at tt with the held code.
     - major
     - The LO drive study prints the amplitude balance that the worst sample needs at both signs of the phase error, and the LO drive page states it.
     - the balance search of ``make lo-drive`` (``aalsize/mixer/drive.py``), which bisects the largest imbalance of each phase, weak and strong, at the worst sample of each sign, and ``doc/shmixer_lo_drive.md``, which states 0.051 dB as the LO balance that the block needs, bound by ``lo_90`` strong at +2 degrees on seed 29; the search's unit tests in ``tests/test_drive.py``; the finding's point reproduced at -29.44 dBc by one run outside CI; the datasheet stands under ``views:datasheet``
   * - 45
     - The sizing printed nothing for 10 to 22 minutes of its run.
     - minor
     - One line per step as it starts and one per corner, sample or pass as it ends, with the count done and the count in all.
     - ``aalsize/progress.py``, used by the sizing and by the window, area, LO drive, coupling and post-layout steps, with ``tests/test_progress.py``
   * - 46
     - ``doc/sizing.md`` said that the sizing does not run the two-tone transient, which it does.
     - minor
     - The page read through against the code.
     - ``doc/sizing.md``, corrected where the code disagreed (the two-tone runs, the record's contents, the wiring at ``cs_p``, the steering condition, the rows left unjudged without a window study, the tank candidates and the names of the runs behind its figures)
   * - 47
     - A duplicate key was refused with a line and column but no key, an empty file was refused as "block.kit is missing", and a supply-current limit of 0.1 mA was not refused at load, so the sizing ran and wrote its record before ending with status 1.
     - minor
     - Each refusal names its key, an empty file says so, and a limit under the bias cell's allowance is refused before anything is written. A target's limit on the wrong side of its row is refused as well.
     - ``test_key_given_twice_is_named_with_its_table``, ``test_section_or_inline_key_given_twice_is_named``, ``test_empty_file_says_it_is_empty``, ``test_supply_current_below_the_bias_cell_sizes_nothing`` and ``test_supply_current_just_above_the_bias_cell_loads`` in ``tests/test_spec.py``, on the cases ``tests/cases/spec_duplicate_key.toml``, ``tests/cases/spec_empty.toml`` and ``tests/cases/spec_idd_below_bias_room.toml``
   * - 48
     - One finger of a 16-finger quad device moved by 5 nm moves its device's centroid by 0.31 nm, under the check's tolerance of 0.5 nm, and 9 such moves in 36 draws passed.
     - minor
     - Every quad and RF-pair gate is held to its row's pitch, and ``doc/shmixer.md`` states the resolution of both checks.
     - ``test_one_finger_one_grid_step_off_fails`` for quad and RF fingers, ``test_one_finger_one_database_unit_off_fails`` and ``test_unit_one_grid_step_off_its_row_fails`` in ``tests/test_layout_check.py``
   * - 49
     - ``make SPEC=`` stopped on a specification without committed closures. With f_LO 1.25 GHz and RF 2.51 GHz it ended at ``check-extraction`` with "no coupling bounds".
     - major
     - Each closure is a file target of the make graph, which ``make SPEC=FILE`` runs when the specification lacks it, saying so.
     - the closure targets of the Makefile and ``aalsize closures``, with ``test_make_runs_each_missing_closure_before_signoff``, ``test_make_runs_no_closure_of_the_default`` and the record tests of ``tests/test_closures.py``; one full retarget of ``specs/shmixer_1250.toml`` outside CI, timed in ``doc/ci.md``
   * - 50
     - ``pytest.approx(1.1e-10, rel=1e-3)`` with no ``abs`` tolerates about 0.9 percent, since pytest adds an absolute tolerance of 1e-12.
     - minor
     - An explicit ``abs`` on every approx of a value under 1e-6.
     - the approx calls of ``tests/test_coupling.py``, ``tests/test_reduce.py`` and ``tests/test_twotone.py``, which keep their relative tolerance with ``abs=0``
   * - 51
     - The calibration probes a 50 MHz test tone, while the window record holds the 27 C IF amplitude of the 10 MHz conversion. With the IF pole at 105 MHz the probe reads 0.907 of it, and the windows are only 0.22 to 0.62 dB wide, so no code lands at tt.
     - critical
     - The window study records its 27 C current and IF amplitude with the calibration's own probe on the extracted view, and a test runs the probe at each process's centre code.
     - ``mixer:spec:conversion_gain``
   * - 52
     - Every ``reset`` reads the corner's ``.temp`` again, so a calibration that sets 27 C, runs ``alterparam`` and resets calibrates at the corner's temperature. At ss_cold_low even code 0 reads above the 27 C window, and at ss_hot_low no code reaches it.
     - critical
     - The calibration moves the temperature with one ``option temp=27`` and the supply and code with ``alter`` on the bench sources, hands the chosen code over with ``alterparam`` and one ``reset``, and prints each probe's temperature.
     - ``mixer:spec:conversion_gain``
   * - 53
     - The bench budget used 0.45 us for a conv run where the plan's transients make 0.62 us and twotone 2.28 us, about 45 minutes of benches on 2 cores against 36, and a patch to a template or a mixer module sized each fault's copy again.
     - major
     - The budget rebuilt from those lengths, the distortion at both signs in one transient with a phase step, fault copies built without sizing, and the transient step from a convergence study.
     - ``mixer:spec:conversion_gain`` and ``mixer:spec:iip3``
   * - 54
     - ngspice draws ``agauss`` in instance order, so the full and the reduced netlist at one seed are unrelated samples, and the spread of 30 draws has about 13 percent of standard error.
     - major
     - Devices compared over about 1000 copies in one deck, and netlists compared as distributions over 30 seeds each, never seed by seed.
     - the device comparison of finding 41 in ``tests/test_reduced_mismatch.py``; the comparison of netlists over 30 seeds stands under ``mixer:spec:lo_ratio_cs_mc``
   * - 55
     - A test that takes ``make SPEC=`` through the make graph runs every missing closure, and the window study alone is about 11 minutes on 2 cores.
     - major
     - In CI the retarget is checked by ``make -n`` and by unit tests of each closure's writer on committed results, and the full retarget runs outside CI with its time stated.
     - ``tests/test_closures.py``, which runs ``make -n`` on ``tests/cases/shmixer_lo_1220.toml`` and on the default, and feeds each closure's writer committed results from ``tests/cases/``
   * - 56
     - No page said the extracted block misses the gain row at 125 C and 1.08 V, and the calibration aim and DAC range lacked their schematic condition.
     - major
     - Pages state the miss and the condition.
     - ``mixer:spec:conversion_gain`` and ``sizing:mixer``

Misses left by the sizing for the full LO swing
-----------------------------------------------

The sizing for the full LO swing leaves three misses of its own rules and bands, which no row of the specification judges. Each is stated in ``doc/sizing.md`` with its figures.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Miss
     - Figure
     - Where it stands
   * - The 2f_LO modulation into the RF pair lies above its bound of 0.9 at three CI corners. Below its threshold the quad delivers near half-wave pulses, and no bias at ss_hot_low holds both the bound and the LO-ratio target.
     - 0.92 at tt, 0.91 at ss_hot_low and 0.91 at ff_hot_high, while the LO ratio meets its target at every corner
     - printed as a miss by the sizing at each corner
   * - The table model's modulation does not follow the transient once the tail's 2f_LO amplitude passes its mean, since its linear L-section leaves out the RF pair's cut-off.
     - 1.47 predicted against 0.92 at tt
     - ``test_conversion_modulation_against_the_prediction``, a listed miss (xfail)
   * - The gain on the own extracted netlist lies outside the 2 dB band of the layout's prediction.
     - 6.44 dB against 9.76 dB at tt on the layout with the 0.5 um quad and the balanced LO routing; on an earlier layout the wire resistance cost 1.20 dB of such a loss
     - one run outside CI, named in ``doc/sizing.md``
