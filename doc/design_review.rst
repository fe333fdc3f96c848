Design review
=============

This table follows each finding of the design review of the plan (DR1 to DR14), the cases of the
second review of the plan (R2.1 and R2.2), the review of the tank-plan revision (R3.1 to R3.5), the
review of the revision after the VCO's first layout (R4.1 to R4.5),
the findings made while the first FAI cell was built (F1 and
F2), those made with the device tables and the table-driven sizer (F3 to F6), those of the FAI topology
study and the bank cell (F7 to F9), those of the chosen cell's layout and the tank study (F10 to
F12), those of the VCO's schematic and layout (F13 to F16), those of the matching study (F17 and F18), of the centring for extraction (F19), at fast devices and 85 C (F20) and of a trim code held over temperature (F21). Each row names the test or run that covers it. Where the covering part is not built yet, the row
says so and names the part. The tests named here are in ``tests/`` and run in CI with
``make test``; the sign-off runs are ``signoff run signoff/fai.toml`` and ``signoff run signoff/vco.toml``.

F14 took the pair's current from 0.4 to 0.09 mA, the planned tank from 180 to 245 fF a port, and let the
FAI's loss-cancelling pairs cancel the whole node loss. F15 raised the swing over 400 mVpp with the pair
at 0.13 mA, the tank at 280 fF and more linear loss-cancelling pairs. F19 centred the design for
extraction, and F20, the design now adopted, took the pair back to 0.4 mA at gm/ID 12 and the port sinks
to L = 0.26 um. The figures of rows DR1 to F13 were measured on the first tailed-pair sizing
(commit 53cb725) unless a row names F14 or F15, and those two rows give their designs' figures with
their runs. Figures quoted
below come from these runs. The first cell's figures (F1, F2) are from
``signoff sim signoff/fai.toml fai_ac --schematic`` on the first sizer's record, and that cell is no
longer built. The chosen tailed pair's schematic figures are from ``make sizing``, which measures the
revision's rules at three corners and both extreme codes into build/sizing/fai_rules.json, and from
``tests/test_fai_studies.py`` and ``tests/test_fai_large_signal.py``. Its extracted figures are from
``signoff run signoff/fai.toml``, which on the present design ends in SIGNOFF OPEN with only the
listed fault fai:faults:gm1_width_halved failing. The tank figures are from ``python3 -m rigyro.tank``
(doc/tank_plan.md), and the lattice cell's from
``python3 -m rigyro size-fai --nh 1.047 --ghz 3.6 --load-ff 105 --fit``.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The FAI cannot carry the tank current at the design swing: a stage clips, its gm halves and L
       doubles.
     - serious
     - The first cell held the rule with degeneration, at the cost of the tank (F2). The chosen tailed
       pair has no degeneration, and the revision's linear-range rule (L from the fundamental within
       10% of the fit at the design swing of 500 mVpp) judges it instead.
     - The large-signal bench (rigyro/fai_large.py) drives the port with 500 mVpp at 2.5 GHz at three
       corners and both extreme codes, inside ``make sizing``. L from the fundamental is 14% to 28% off
       the fit (28.1% at fast_cold, C = 111), so ``test_fai_chosen.py::test_linear_range_at_the_design_swing``
       fails and is a listed miss (rows rigyro:fai_large_signal and rigyro:fai_rule_linear_range).
       The node common modes move by at most 13 mV. ``test_small_drive_agrees_with_small_signal_fit``
       holds a 20 mVpp drive within 0.4% of the fit at tt.
   * - DR2
     - The cross-coupled pair has a loop gain of about 1.
     - serious
     - PMOS current-source loads raise the tank resistance, and the pair runs at gm/ID of about 18.
     - The tank study takes (gm5 - gds5)/2 times the tank resistance from every .ac run, and its least
       value is 2.36 (fast_cold, C = 111, F = 1111) over eight coarse codes, both fine ends and three
       corners. ``test_tank.py::test_loop_gain_at_short_form`` holds at least 2 at the extreme
       codes in CI. The pair that gives it adds 176 fF a port to the tank (F12). On the adopted design
       (F15) ``test_tank.py::test_loop_gain_over_the_plan`` reads the plan's every coarse code at both
       fine ends and three corners, whose least loop gain is 3.00 (slow_hot, C = 111, F = 1111).
   * - DR3
     - An AC-coupled FAI is open at DC, so the pair can latch.
     - serious
     - Both stages are DC-coupled (block description), so the FAI is a differential short at DC.
       ``fai_ac`` prints its DC conductance ``dc_conductance_ms`` (11.0 mS at tt in the sign-off run).
     - ``test_blocks.py::test_the_built_record_gives_the_chosen_cell``.
       ``test_fai_studies.py::test_dc_conductance_loss_and_q`` prints 2 gm1 gm2 / go1 at three corners
       (11.5, 9.8 and 12.3 mS at tt, slow_hot and fast_cold), and
       ``test_dc_conductance_against_a_dc_run`` holds it within 25% of a DC run with a differential
       current into the ports (13.3 mS against 11.5 mS at tt). On the VCO's schematic
       (``test_vco_dc.py``), a DC sweep of +-0.5 mA of differential current into OUTP and OUTN, up and
       down, folds back between 0.18 and 0.24 mA at three corners (250 to 303 mV between the sweeps),
       where the FAI's stages limit and the pair's negative conductance takes over. At zero drive the
       balanced point is unique at three corners (``test_balanced_point_is_unique``), so a latch needs
       an outside DC current of about 0.2 mA. ``test_no_hysteresis_in_a_differential_dc_sweep`` fails
       at three corners and is a listed miss. On the 0.09 mA design (F14) the fold was about 120 mV at
       tt and slow_hot and gone at fast_cold, and on the adopted design (F15) it is 261, 267 and 245 mV at
       tt, slow_hot and fast_cold, each a listed miss, while the balanced point at zero drive stays unique.
       ``test_vco_tuning.py::test_startup_with_slow_enable_edges`` starts the adopted VCO with EN edges of
       0.1, 5 and 20 ns at three corners. None latches, each edge ends at the same amplitude within 0.1%,
       and t90 from the start of the edge is 9.6 to 11.6 ns for 0.1 ns, 12.2 to 13.4 ns for 5 ns and 23.1
       to 27.7 ns for 20 ns.
   * - DR4
     - Resistive loads make the FAI lossy, which pulls the resonance low and caps Q.
     - serious
     - PMOS current sources on every node, a diode plus cross-coupled PMOS common-mode load driven
       through an rppd level shift, and a cross-coupled NMOS pair on its own coded tail on each node
       pair that cancels part of the node loss. In design mode the sizer aims L at the lossy
       resonance, omega^2 = 1/(L C) - (go1/C1)^2.
     - ``test_sizing.py::test_lossy_resonance_aim_includes_the_loss`` and
       ``test_built_sizing_meets_its_aims`` (the fitted L's lossy resonance within 1% of 2.5 GHz);
       ``test_fai_studies.py::test_dc_conductance_loss_and_q`` prints go1/C1 and Q at 2.5 GHz at three
       corners (1.98, 1.63 and 2.48 per ns; Q 2.51, 1.81 and 2.71 at C = 100). The Q row (stretch, at
       least 10) is unmet. The sign-off run gives 1.76, 0.88 and 2.16 after extraction, and the fit
       finds Rp of 4.8 kOhm at tt within 15.4% of 2 / go2 (stretch row rp_agreement, met). The VCO's
       transient at tt, C = 100, F = 1000 runs at 1.267 GHz (the trim bench's evaluation), where the
       sizer aims the tank at 2.5 GHz, because the pair adds 176 fF a port and the FAI compresses
       (F12). ``test_trim_bench.py::test_middle_code_lands_near_the_sizers_aim`` holds it within 3%. It
       passed on the 0.09 mA design (F14), and on the adopted design (F15) the middle code runs at
       2.3432 GHz, 6.3% under the aim, because the oscillation at about 470 mVpp runs 11% to 20% under
       the tank's .ac resonance. It is a listed miss again.
   * - DR5
     - Device probes do not exist on an extracted netlist, so model values cannot be formed.
     - serious
     - XP and XN are pins. ``fai_ac`` measures each stage on the named nets with the other node
       pair held at AC ground by bench capacitors, then fits the port impedance.
     - Row l_agreement of ``signoff/fai.toml`` on the extracted netlist at three corners;
       ``test_extracted.py`` holds the extracted fit within 5% of the schematic run;
       ``test_fai_ac.py::test_factor_two_in_the_equation_shows_as_half`` and the fault
       ``sizer_factor_two`` (l_model_err_pct about 50%). The sizer's closing aims past the fit's
       disagreement with the equation, so under this fault the cell still reaches its L and the
       sizer prints 0.498 of the equation's L at every pass; l_agreement is what catches it.
   * - DR6
     - The coarse search at fine code 1000 leaves frequencies without a code in the window.
     - serious
     - The coarse search runs at fine code 0000, and each coarse step must be smaller than the fine
       range less 2%.
     - The tank study judges every step at three corners on the .ac resonance. The worst step
       (C = 000 to 001) has a margin of 0.50% at tt and 1.72% at slow_hot, and misses by 0.52% at
       fast_cold, where the fine range is smallest (7.7%). ``test_tank.py::test_step_at_the_fine_range_limit``
       holds the judgement just inside and just past the limit. On the VCO's transient
       (``test_vco_tuning.py::test_each_coarse_step_within_the_fine_range``, every coarse code at F = 0000
       and 1111, adopted design F15) every step keeps the 2% overlap at tt (least margin 0.86%) and
       slow_hot (2.46%), and the step from C = 000 to 001 at fast_cold misses it by 0.69% (10.57% against a
       fine range of 11.88%), a listed miss. The plan's .ac resonances leave 0.85% there. The 8 by 16
       sweep outside CI is not built.
   * - DR7
     - The startup bench starts from solver noise.
     - moderate
     - A differential current kick worth 0.2 mV, 3 ns after EN.
     - ``python3 -m rigyro.trim startup`` (benches/vco_tran.sp) steps EN at 0.1 ns and kicks the tank at
       3 ns at C = 100, F = 1000. The first VCO latched while its bias came up: about 2 ns after EN the
       pair had its whole current while the FAI's stage tails were still off, and the outputs ran to
       about -590 mV for 8 ns. The pair's tail gate now comes from IREF through a 17 kOhm rppd with a
       97 fF cap_cmim (``rigyro.vco``), so the pair comes up after the stage tails. In scratch runs
       of the bench with EN ramps of 0.1, 5 and 20 ns at three corners no case latched, and t90 was
       10.9 to 16.0 ns for the 0.1 and 5 ns ramps and 21.1 to 23.6 ns from the start of the 20 ns ramp.
       ``test_trim.py`` holds the bench's reading of a latched start as not started (F13). On the
       adopted design (F15) the outputs still stay on one side for 0.8 to 2.9 ns while the FAI's bias
       settles, t90 is 10.5, 11.6 and 9.6 ns at tt, slow_hot and fast_cold in the sign-off run, and
       ``test_trim_bench.py::test_startup_against_its_growth`` (t90 10.5 ns at tt against 7.2 to 8.3 ns
       from the growth) fails and is a listed miss. The filter was tuned on the first sizing.
   * - DR8
     - A halved gm1 can be trimmed back into the window.
     - moderate
     - The same patch gets a second entry on the FAI's l_target row.
     - The fault gm1_width_halved (tests/faults/gm1_width_halved.patch, a patch on the tailed pair's block
       description) has its entry on the FAI's l_target in signoff/fai.toml, caught at 52.5% against 20%
       at tt. Its entry on the VCO's trim_reach in signoff/vco.toml rebuilds the VCO's netlist from the
       patched block. On the adopted design (F15) the trim brings it back into the window at tt (C = 110,
       two codes within 1%) and fast_cold (C = 011, two codes), and at slow_hot the highest code measures
       2.340 GHz, so the sweep counts no code within 1% and the entry was caught
       (``signoff run signoff/vco.toml`` on the schematic). With the layout named, the entry rebuilds
       the VCO's layout too, and trim_reach is judged on the patched layout's extraction. The clean
       extracted VCO already has no code within 1% at slow_hot, so signoff finds that the entry can catch
       nothing and it is a listed miss (row vco:faults:gm1_width_halved). Under the fault the top code
       at tt falls to 2.3343 GHz (0 codes against 2 without it), slow_hot stays at 0 and fast_cold keeps
       2 codes at C = 110.
   * - DR9
     - The bank swap can land in the window by chance.
     - moderate
     - A second entry on trimmed_error_mc if the first misses.
     - The fault bank_msb_lsb_swapped (tests/faults/bank_msb_lsb_swapped.patch) swaps F0 and F3 in
       ``rigyro.vco.BANK_WEIGHTS``, which schematic and layout both read, and its entry is on trimmed_error.
       The trim bench runs the successive approximation as trim logic on the chip would and prints the
       codes that measure out of order on stderr. Under the fault on the adopted design (F15) it lands on
       F = 1000 at every corner, which now switches one unit. At tt and fast_cold that is the bank of the
       clean trim (+0.28% and +0.30%), inside the window by chance, and at slow_hot it lands at +1.67%,
       which caught it (``signoff run signoff/vco.toml`` on the schematic). On the extracted netlist the
       clean VCO already misses trimmed_error at slow_hot (out of reach), so the entry can catch nothing
       and is a listed miss (row vco:faults:bank_msb_lsb_swapped). Under the fault tt lands on F = 1010,
       three units as in the clean trim (0.212%), fast_cold on F = 0000 at 0.781%, and slow_hot stays at
       its top code. The second entry on trimmed_error_mc is not added, because that row also fails
       without the fault (five samples out of reach) and its 40 samples would add about 20 minutes to CI
       on two cores. ``rigyro.trim.search`` keeps a
       strict mode that stops at the first code out of order, and ``test_trim.py`` holds both modes on a
       swapped stand-in bank.
   * - DR10
     - Two plain stages make a latch, not an inductor.
     - moderate
     - Exactly one stage (gm1) is crossed in the block description.
     - ``test_blocks.py::test_the_built_record_gives_the_chosen_cell`` and
       ``test_two_plain_stages_are_seen``; ``fai_ac`` fails when the port is not
       inductive or when Im(Z) falls with frequency below resonance
       (``test_fai_ac.py::test_negative_inductance_fails``,
       ``test_falling_reactance_below_resonance_fails``,
       ``test_two_plain_stages_fail_the_bench``).
   * - DR11
     - CI time on two cores was underestimated.
     - moderate
     - Short benches; CI is timed on two cores whenever a bench is added.
     - ``taskset -c 0,1 bash .ci/run``, timed at each delivery that adds a bench.
   * - DR12
     - A stacked tail under the degenerated pair has no headroom at 1.2 V.
     - serious
     - The chosen cell has no degeneration, so its pairs sit on tails after all. Its PMOS sources and
       tails are sized for 50 mV over Vdsat at the operating point, which leaves the sources short at
       the swing peaks.
     - ``test_fai_studies.py::test_every_device_is_saturated_with_margin`` (every MOS device at
       C = 100 at three corners, least 60 mV on MKP at fast_cold) and
       ``test_fai_chosen.py::test_headroom_at_the_operating_point`` (every code at three corners,
       least 52 mV on MT1 at slow_hot, C = 111). At the 500 mVpp swing peaks MLXP keeps -93 mV at
       fast_cold, C = 111, so ``test_headroom_at_the_swing_peaks`` fails and is a listed miss (row
       rigyro:fai_rule_headroom_peak). In the VCO itself (``test_vco_peaks.py``, benches/vco_peaks.sp)
       the least margin over the settled swing at slow_hot and fast_cold at C = 000 and C = 111 is -203
       to -102 mV, on the FAI's cross-coupled common-mode loads (MXXP, MXXN) and internal sources (MLXP,
       MLXN), at 470 to 694 mVpp. The pair and its tail keep their margin. The four cases fail and are
       listed misses.
   * - DR13
     - The measured frequency depends on the time step by about 1%.
     - serious
     - The trim bench's step is chosen so that halving it moves the frequency by less than 0.1%.
     - The trim bench runs at a fixed step of 6 ps on the extracted netlist (R4.5).
       ``test_trim_bench.py::test_half_step_moves_the_frequency_little`` holds C = 100, F = 0000 at tt on
       the extracted netlist at half the step within 0.1% (0.042%). At fast_cold the same code moves by
       0.057% from 6 to 3 ps and by 0.077% from 7 to 3.5 ps (scratch runs of ``rigyro.trim.measure`` on
       the extracted netlist), so 6 ps keeps a margin for the higher frequencies of the top codes, where
       the step's error grows as the square of the frequency. The step's error and the drift after the
       kick pull the measured frequency in opposite directions: the bench reads 0.133% above the frequency
       that a 24 ns run settles at (``test_trim_second.py::test_frequency_against_the_settled_frequency``,
       a listed miss), because the frequency still falls with a time constant of about 3 ns after the
       kick. The pair's tail gate is not the cause: in a 24 ns schematic run at that code it moves by
       0.5 mV from 0.5 ns to the end.
   * - DR14
     - The common mode of a pseudo-differential gyrator is a positive-feedback loop.
     - serious
     - A diode plus cross-coupled PMOS load on each node pair, driven through an rppd level shift. The
       revision asks for a loop gain of at most 0.5 at every code and corner.
     - ``test_fai_studies.py::test_common_mode_step_settles_without_ringing`` (both node pairs,
       three corners) and ``test_common_mode_loop_gain_stays_under_one`` (0.038 to 0.053 at C = 100);
       ``test_fai_chosen.py::test_common_mode_loop_gain`` (at most 0.067, slow_hot, C = 111) and
       ``test_common_mode_steps_settle`` at both extreme codes.
   * - R2.1
     - Coarse and fine ranges together do not cover the planned corner spread.
     - serious
     - The chosen cell's coarse code steps both tails, and so gm, by 1.72 to 1.73 over the eight codes
       at three corners. Its L runs from 69.4 to 34.9 nH at tt, 99.0 to 50.2 nH at slow_hot and 51.2
       to 26.1 nH at fast_cold, and the tank's .ac resonance from C = 000 to C = 111 spans 41% at every
       corner, against a corner spread of 36% (slow_hot to fast_cold at C = 111).
     - The tank study (doc/tank_plan.md) misses coverage at every corner (F12). Without a shift the
       ranges would cover the spread with 7% to spare, but the whole tank sits 15% to 30% low and
       the oscillation runs up to 46% under the .ac resonance.
       ``test_tank.py::test_coverage_at_corner`` fails at three corners and is a listed miss (row
       rigyro:tank_plan). Rows vco:spec:trim_reach and vco:spec:trimmed_error stay open.
   * - R2.2
     - PMOS load headroom runs out at the highest coarse code.
     - serious
     - The chosen cell's PMOS sources are mirrored from the coded tail current, so their Vgs follows
       the code and each source keeps its drain margin at every code at the operating point.
     - ``test_fai_chosen.py::test_headroom_at_the_operating_point`` (every code at three corners,
       least 52 mV) and ``test_stage_current_follows_the_code``. At the swing peaks the margin is
       missed (DR12).
   * - R3.1
     - An undegenerated pseudo-differential stage latches in common mode.
     - serious
     - The chosen cell puts each pair on its own tail, so the common mode sees almost no gm.
     - ``test_fai_studies.py::test_undegenerated_pseudo_differential_stage_latches`` shows the latch
       on its own case; ``test_fai_chosen.py::test_common_mode_loop_gain`` (at most 0.067 at every
       code and corner) and ``test_common_mode_steps_settle``.
   * - R3.2
     - Stepping the loads of a stage without a tail barely moves its current.
     - serious
     - C[2:0] sets the tail current of both stages through the DAC, and the sources follow it.
     - ``test_fai_chosen.py::test_stage_current_follows_the_code`` (ratio 1.72 to 1.73 over the eight
       codes at three corners), and the tank study, whose .ac resonance spans 41% from C = 000 to
       C = 111 at every corner. Coverage itself is missed (F12).
   * - R3.3
     - The VCO pair's DC current flows through the FAI's ports, which no FAI bench carried.
     - serious
     - Every FAI bench draws 0.2 mA out of each port, the design's pair current (design/vco.toml,
       ``[pair] current_ma = 0.4``), and the sizer sizes for it.
     - ``test_fai_chosen.py::test_benches_carry_the_planned_pair_current``. Without the sinks the cell
       is no longer an inductor below its resonance (F8). The VCO's .op with EN low and high comes
       with the VCO schematic.
   * - R3.4
     - Nothing holds the swing inside the FAI's linear range, and a 3% margin is smaller than the
       shift.
     - serious
     - The tank study measures the shift at C = 111, F = 0000 at slow_hot (23.7%) and C = 000,
       F = 1111 at fast_cold (45.8%), and judges coverage with the larger as a band at both ends
       plus 2%. The case holds in full: the pair at 0.4 mA and loop gain 2.4 to 4.0 drives 519 to
       632 mVpp, and FAI compression sets the amplitude (F12).
     - ``test_tank.py::test_worst_shift_takes_the_larger`` and
       ``test_worst_shift_takes_the_larger_size_either_way`` hold the margin's choice, and
       ``test_coverage_at_corner`` fails at three corners and is a listed miss.
   * - R3.5
     - The linear-range rule ignored the common-mode current and the internal swing.
     - moderate
     - The large-signal bench runs at 500 mVpp at both extreme codes and three corners and judges L
       within 10% and the node common mode within 50 mV.
     - ``test_fai_chosen.py::test_linear_range_at_the_design_swing`` (L 28.1% off at fast_cold,
       C = 111, a listed miss; common mode 13 mV). At the VCO's own amplitude and frequency the
       internal swing is larger still (F12).
   * - R4.1
     - The reach rule does not close on three coarse bits once the mismatch sigma, 3 sigma + 2% at both
       ends and the unequal extraction shift are counted.
     - serious
     - A fourth coarse bit, C[3:0], with the DAC in steps of two units (21 to 51 units) and the span
       widened from 2.05 to 2.2. The top code's current stays where the tails' headroom puts it, so the
       added span lies at the low end, and the middle code moves down to 8/15 of the range, which puts
       more of the range above it (F19). The reach rule takes 3.5 sigma + 2% with each corner's sigma
       from the mismatch study.
     - ``test_reach.py`` runs ``rigyro.reach`` on the extracted netlist at three corners in CI: the reach
       of both ends, the middle code at tt and the first coarse step, which the full run finds the least
       margin at every corner. The full run measures every coarse code at F = 0000 and F = 1111. Reach is met at
       every corner, the least margin +6.35% at slow_hot's top code (2.9654 GHz against the 2.807 GHz
       that 3.5 x 2.93% + 2% asks). Every coarse step is under the fine range less 2% but one, C = 0000
       to 0001 at fast_cold, which misses by 0.08% (doc/extracted_rules.md,
       ``python3 -m rigyro.reach --full --jobs 2 --write``, row rigyro:vco_rule_coarse_step).
   * - R4.2
     - Matching at gm/ID 8 leaves no headroom in 1.2 V.
     - serious
     - gm/ID set by the headroom at slow_hot, and matching bought with length and area from a Pelgrom
       fit (F17). The IBIAS mirrors and DAC units now run at L = 1.0 um, where they have headroom to
       spare. The tails keep gm/ID 14 at L = 0.5 um, because their stack has none.
     - ``test_vco_peaks.py::test_every_device_keeps_its_margin_at_the_swing_peaks`` reads the margin at
       the swing peaks at three corners and both extreme codes, and its misses are listed with their
       figures. ``test_pelgrom.py`` holds the fit, and ``python3 -m rigyro.mismatch`` is the sigma study
       (F17).
   * - R4.3
     - The frequency spread from mismatch cannot reach a sigma of 1.5% while the amplitude sets the
       frequency.
     - serious
     - The amplitude is set by the pair's tail current with the FAI in its linear range, or by an
       amplitude loop, so that the shift stays under 5%. F18 records the choice and its runs. The
       spread turned out to come mostly from the bias chain (F17).
     - ``python3 -m rigyro.rules shift`` measures the shift at both extreme codes and three corners
       (``test_rules.py::test_shift_at_the_extreme_codes``, a listed miss at 21.00% to 28.46%), and
       ``python3 -m rigyro.mismatch`` the sigma at three corners
       (``test_mismatch.py::test_short_form_meets_the_sigma_rule``, whose six seeds meet 1.5% while the
       full study's twenty do not). Rows
       rigyro:vco_rule_shift and rigyro:vco_rule_mismatch_sigma.
   * - R4.4
     - Back-annotating the port wiring into the bank would remove the fine range.
     - serious
     - Port and tank-net wiring is compensated in the FAI, C1's cap_cmim first and then gm, and the bank
       unit stays as sized. design/wiring.csv holds the wiring of XP, XN, P, N, OUTP and OUTN from the
       extraction (``python3 -m rigyro.annotate``), design/centring.csv the extracted middle code against
       the aim (``python3 -m rigyro.centre``), and ``make annotate`` closes both on the builds (F19).
     - ``test_annotation.py`` holds the table to a fresh extraction within 10%, ``test_centre.py`` the
       centring table, and ``test_sizing.py::test_aim_compensates_the_wiring_and_the_centring`` the
       compensation against a hand calculation. The loop's passes are in doc/back_annotation.md and
       design/centring.csv. The internal swing after the compensation is read at the swing peaks by
       ``test_vco_peaks.py`` (listed misses with their figures), and the middle code by
       ``test_reach.py::test_middle_code_near_the_aim_after_extraction``.
   * - R4.5
     - The CI estimate was low and rested on a time step proven on the schematic only.
     - serious
     - The VCO's rows run on the extracted netlist only. The trim bench takes KLU, a 6 ps step, 3 ns of
       settling and a 6.235 ns run, and runs a code again to 11.5 ns, measured after 6 ns, when it
       oscillates under 1.7 GHz or has not settled. A mismatch sample starts at its corner's coarse code in
       doc/trim_table.md and runs the fine search, then the fine search at the neighbouring coarse code
       when 2.5 GHz is not bracketed there, and the whole search when it is bracketed at neither. With the
       fourth bit's smaller steps 18 of the 40 samples at tt fell outside their start's bracket and took
       309 evaluations in all through the whole search (scratch sign-off run on the settled design), which
       the neighbour shortens. Each trim, sweep and table search runs in one ngspice session (``rigyro.kit.Session``,
       ngspice in pipe mode), which reads the circuit once and sets each code by altering the code
       sources, so an evaluation after the first costs no parsing of the 750-transistor netlist.
     - ``test_trim_bench.py::test_bench_held_open_matches_runs_of_their_own`` holds the session's
       figures to a run of their own within 1e-7 (they agree to nine digits at tt, C = 100, F = 1000 on
       the schematic), also after another code has run. In a scratch run of four codes on the extracted
       netlist at tt the session took 44.5 s where runs of their own took 52.9 s, with the same figures
       to 1e-10. ``test_trim_bench.py::test_half_step_moves_the_frequency_little`` runs the extracted netlist at
       tt, C = 100, F = 0000: 2.160777 GHz at 6 ps in 12.1 s and 2.161678 GHz at 3 ps in 28.8 s, a change
       of 0.042% (limit 0.1%). ``test_trim.py::test_start_where_the_target_is_bracketed``,
       ``test_start_where_the_target_is_not_bracketed`` (above and below) and the sample tests of
       ``test_trim_bench.py`` hold the start on stand-in maps. In the sign-off run the 40 samples took 4
       to 7 evaluations each (180 in all, seven for each of the five outside their bracket), and an extracted evaluation
       took 13.4 s on average with two runs on two cores. ``test_trim_second.py`` compares the bench's
       frequency with a 24 ns run, which settles 0.133% lower at tt, C = 100 (limit 0.1%, a listed miss).
       ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit f1e6332, a run of its own for every
       evaluation, took 3298 s: 206 s of installs and builds, 548 s of pytest, 137 s for the FAI's
       sign-off and 2403 s for the VCO's (spec 1682 s, faults 721 s). On commit dd8d12a, with the session,
       the same command took 2829 s: builds 197 s, pytest 466 s, the FAI's sign-off 108 s and the VCO's
       2056 s (spec 1435 s, faults 620 s), with the same figures in every row. Its 197 trim evaluations
       took 10.9 s on average (median of the samples' 10.5 s).
   * - F1
     - With the plan's bias (loads set to the replica current minus the common-mode load's current,
       so that the node sits at a replica voltage) the common-mode load at fast_cold carries more
       than the whole device current at that voltage, the loads switch off and the bias devices
       fall into triode. At 1.75 times the bias current the common-mode loop gain reached 1.25 at
       tt, and at slow_hot the port was no longer inductive below resonance. Both were seen in
       fai_ac runs on the schematic netlist of the first sizing, which had that bias.
     - serious
     - The PMOS loads carry a fixed 35% of the node current, mirrored from IBIAS, and the
       common-mode load sets the node voltage itself. All devices then stay saturated at all three
       corners, and the common-mode loop gain stays between 0.22 and 0.39 in the schematic run.
     - ``test_fai_studies.py`` (margins, steps and loop gain at three corners).
   * - F2
     - The FAI's own port capacitance C2 (166 fF at tt) and its self-resonance (2.6 GHz at tt, both
       from the schematic run) leave almost nothing of the 180 fF tank budget for the pair, the bank and the 20 fF load.
       The cell's parasitic C1 alone is 166 fF in the sizing record, so only 14 fF of C1 is a
       cap_cmim.
     - serious
     - Replaced by the chosen tailed pair (F7). Its C2 is 67 to 70 fF at three corners and both
       extreme codes on the schematic and 85 fF after extraction (F11), and its self-resonance 2.79 to
       5.30 GHz on the schematic.
     - ``test_fai_chosen.py::test_port_capacitance_share_of_the_tank`` (at most 72 fF at tt, met on
       the schematic) and ``test_self_resonance_at_slow_hot`` (at least 4 GHz, a listed miss, row
       rigyro:fai_rule_fsr).
   * - F3
     - The operating-point capacitances of the kit's PSP model leave out overlap and fringe. For a
       10 um by 0.13 um sg13_lv_nmos at Vgs 0.6 V and Vds 0.65 V at tt, ``op`` reports Cgg 3.9 fF while
       the gate current at 100 MHz gives 13 fF; Cgd is 0.46 fF/um of it. The revision's claim that the
       first cell's gm per unit of node capacitance is a quarter of what the devices allow rests on the
       3.7 fF figure. The 13 um device that gives 2.83 mS has about 16 fF of Cgg from the tables, not
       4.8 fF, so that room is about 3.4 times smaller.
     - serious
     - rigyro's tables take Cgg, Cdd and Cgd from AC currents at every bias
       (``python3 -m rigyro tables``). The topology study must size its candidates from these.
     - ``test_tables.py::test_interpolation_against_a_fresh_operating_point`` holds the tables' Cgg
       within 3% of a fresh AC run, and their current and gm/ID within 3% of a fresh operating point.
   * - F4
     - The NMOS current per um of width depends on the finger width: 25.7, 31.1 and 42.8 uA/um at 0.5, 2
       and 10 um fingers, L = 0.16 um, Vgs 0.6125 V and Vds 0.575 V at tt (eight fingers each, ngspice
       ``op``). A table of one finger width mispredicts the pair's width by up to 9%.
     - moderate
     - The finger width is an axis of the tables (0.5 to 8 um), and the sizer looks each device up at
       its own finger width.
     - ``test_tables.py::test_interpolation_against_a_fresh_operating_point`` (3 um fingers, between
       the table's 2 and 4 um).
   * - F5
     - The lattice FAI (1.047 nH at 3.6 GHz, C1 of 105 fF) cannot be built on the degenerated cell.
       Its common-mode load must have about 1.8 times the pair's gm for a loop gain of 0.3, and the
       node then carries some 30 fF per mS of gm. The least C1 of a cell with k fF per mS of node
       capacitance is 2 k^2 / L, several pF here, and the sizer's own fixed point puts 894 fF on each
       node.
     - serious
     - The sizer tries its cells in order and takes the first that reaches the target. The tailed
       cell (each pair on its own tail, PMOS current sources, rppd sense resistors and a divider into
       the tail) reaches 1.0486 nH at tt with C1 of 206 fF and 9.3 mA, and its first pass from the
       tables alone was 2.1% off.
     - ``test_lattice_fai.py::test_lattice_study`` runs the command and holds the fitted L within 20%,
       the common-mode loop gain under 1 and every MOS device 50 mV above Vdsat at tt.
   * - F6
     - The tailed lattice cell is sized at tt only. Run unchanged at slow_hot, its loads keep 3 mV
       above Vdsat and L rises 29%; at fast_cold its tails keep 40 mV and L falls 20%, because the
       divider multiplies the tail's Vgs shift by about 1.8 at the node. Its common-mode step first
       rises to the level of the fast common-mode conductance and then settles back through the
       divider loop in 7.3 ns, which the 5% overshoot rule reads as an overshoot of 1.37.
     - moderate
     - Open. The lattice filter's own delivery must size the cell over corners; the step rule needs a
       form for cells with common-mode feedback. These corner runs were made once while the cell was
       designed and are not repeated in CI.
     - ``test_lattice_fai.py::test_common_mode_step_settles_without_ringing`` fails and is a listed
       miss in signoff/pending.
   * - F7
     - No candidate of the topology study meets every rule of the revision
       (``python3 -m rigyro.fai_study``, doc/fai_topologies.md). The tailed pair misses three: its
       PMOS sources keep -93 mV above Vdsat at the 500 mVpp swing peaks (fast_cold, C = 111), its L
       at 500 mVpp is 28.1% off the fit, and it resonates on its own at 2.79 GHz at slow_hot,
       C = 000. The Nauta cell resonates at 0.98 GHz with C2 of 616 fF, because the common-mode
       inverters that hold its loop gain under 0.3 and the starved supply's headroom put about
       115 fF per mS on each node. The common-mode resistor cell leaves 56 mV for its resistor at
       1.2 V, so its diode load must be heavy (C2 96 fF), and its current spreads -31% to +55% with
       the corner at a fixed code.
     - serious
     - The study chooses the tailed pair, whose misses lie nearest their limits
       (design/vco.toml, ``[fai] topology``). A tailed pair at 1.2 V leaves a PMOS source about
       0.29 V after the pair's Vgs and the tail, where the swing peaks need 0.38 to 0.42 V, and its
       linear range needs a pair gm/ID near 5 that the same stack cannot hold. Each miss stays a
       pending row (rigyro:fai_rule_headroom_peak, rigyro:fai_rule_linear_range,
       rigyro:fai_rule_fsr). The cell is laid out and signed off (``signoff run signoff/fai.toml``,
       SIGNOFF PASS), and the first cell's description and layout are removed.
     - ``make sizing`` measures every rule on the cell it sizes and prints each miss.
       ``test_fai_chosen.py`` judges them in CI, with the three misses listed.
   * - F8
     - The chosen tailed pair draws the VCO pair's 0.2 mA a port through fixed PMOS sources. Without
       the port sinks those sources lift the ports, and at tt, C = 100 the port's Im(Z) falls from
       2.61 GHz on, below the 4.03 GHz resonance, so fai_ac refuses it.
     - serious
     - Open. The VCO's operating point with EN low (pair off) must be checked with the VCO
       schematic, and the sources may have to follow EN.
     - ``test_fai_chosen.py::test_port_sinks_move_l`` fails and is a listed miss.
   * - F9
     - The bank's unit cell (rigyro/bank.py) gives the planned step, 1.16%, 1.32% and 1.00% of the
       frequency at tt, slow_hot and fast_cold, but its rppd hold-offs of 50 kOhm put 4.7 fF on each
       switch node, where DR6 assumed 2.5 fF for the whole node. The unit then needs an 8 fF
       cap_cmim, and the bank holds 91 fF per port at code 1000, which with the 20 fF load uses all
       111 fF that the chosen FAI leaves. The off units also add about 24 kOhm differential across
       the tank, and 30 resistors of 98 um take about 3000 um2. A lower hold-off costs the off
       unit's Q (2.5 at 20 kOhm).
     - serious
     - The tank study uses this unit. The bank holds 55 fF a port at F = 0000 and 120 fF at
       F = 1111 (hand sum at tt), and the fine range is 7.7% to 10.1%. With the pair's 176 fF the
       least loop gain is still 2.36, so the bank's loss is not what limits the tank. Its share and
       area are open with the tank (F12). A hold-off of rhigh is one way out (a scratch run gave 78 fF
       at code 1000 with a third of the length).
     - ``test_bank.py::test_step_at_corner`` (three corners) and
       ``test_hand_step_matches_ac_at_tt`` (the hand figure from the tables is 3.9% over the .ac).
   * - F10
     - The chosen tailed pair resonates on its own at 2.79 GHz at slow_hot, C = 000, where the
       revision asks for 4.0 GHz. The self-resonance 1 / (2 pi sqrt(L C2 / 2)) depends only on L and
       C2, and at that corner's 99 nH it needs C2 under 32 fF, 18% of the tank.
     - serious
     - Out of reach for this cell. Three attempts were made as scratch runs of ``make sizing`` with one
       change each, on commit 00ca51e, and their outputs were not kept. The pair at L = 0.13 um gave
       2.94 GHz, but its L at 500 mVpp was 44.5% off the fit. The PMOS sources at a Vsg of 0.7 V gave
       3.06 GHz, with MQT 20 mV over Vdsat at slow_hot. The port sinks moved out of the FAI gave
       3.08 GHz, with the P/N common-mode step ringing at C = 111. The row rigyro:fai_rule_fsr stays
       printed with the cell's 2.79 GHz.
     - ``test_fai_chosen.py::test_self_resonance_at_slow_hot`` fails and is a listed miss.
   * - F11
     - The layout's wiring adds about 17 fF to each internal node and each port of the chosen cell
       (C1 157.2 against 140.1 fF and C2 85.3 against 68.3 fF at tt, C = 100, extracted against
       schematic). The extracted L is 12.0% to 12.3% over the schematic's at three corners, and the
       extracted C2 passes the 72 fF that the revision allows a port. The sign-off run reports
       303.5 fF of extracted wiring capacitance in all.
     - serious
     - Open. The sizer can take a wiring allowance off C1's cap_cmim, so that the extracted L lands on
       the target (l_target reads 12.3% at tt, within its 20%), but the ports' share needs shorter
       port wiring or a smaller cell. The cell's area is 2591 um2, where the first cell took 1369 um2.
     - ``test_extracted.py::test_extracted_fit_agrees_with_the_schematic`` (5% at three corners)
       fails and is a listed miss. Row rigyro:fai_rule_c2 holds the extracted C2.
   * - F12
     - The tank study (doc/tank_plan.md) misses coverage at every corner. The pair, sized at gm/ID 18
       for 0.4 mA, adds 176 fF to each port of a tank planned at 180 fF, so the highest code
       resonates at 2.12, 1.78 and 2.43 GHz at tt, slow_hot and fast_cold. The oscillation runs 23.7%
       under the .ac resonance at slow_hot, C = 111, F = 0000 (632 mVpp) and 45.8% under it at
       fast_cold, C = 000, F = 1111 (519 mVpp). A rerun of the second transient with the internal
       nodes saved showed no common-mode oscillation (the common mode stays between 0.905 and
       0.938 V). XP - XN swings 943 mVpp, 1.8 times the port, both gm stages switch their whole tail
       current, and MLXP leaves saturation at the peaks. The FAI's L from the fundamental at about
       520 mVpp is 2.3 times its small-signal L at 1.6 GHz and 5.9 times at 0.87 GHz (fai_large at
       fast_cold, C = 000), because the internal swing grows as the tank runs further under the 2.5 GHz
       that the FAI was sized for. The compression and the falling frequency feed each other.
     - serious
     - Open, with three recorded attempts. Each was a full run of ``python3 -m rigyro.tank`` in a
       scratch clone of commit 4caf1f2 with one change, the FAI re-sized where the change needs it,
       and the outputs were not kept. The pair at gm/ID 12 (45 fF a port) raised the frequencies by
       about 29%, but its least loop gain fell to 1.98 and the shift stayed at 37.4%. A pair current
       of 0.25 mA halved the shift to 23.6% and met the low end at every corner, with a loop gain of
       1.79 and 435 mVpp. A larger share of loss cancelling in the FAI (Q 2.5 to 5.8 at tt) with the
       pair at 0.2 mA kept the loop gain at 2.70 with a shift of 22.0%, and at 0.15 mA met coverage at
       fast_cold alone (shift 15.9%, 398 mVpp), but the re-sized FAI then misses the common-mode
       step and MT1's headroom. With the coarse span of 1.75 the tank covers the corner spread only
       for a shift under 3.5% to 4.9%. Coverage needs a tank near 145 fF a port with this 44 nH FAI,
       a tank resistance of 6.6 to 13 kOhm (FAI Q of 9.5 to 19) so that a pair at gm/ID 20 stays
       under 40 fF, and gm stages whose linear range holds at the internal swing. A second scratch
       exploration of ten runs, each a full loop of ``make sizing``, the netlist and the tank study
       with the pair current following the design file, came within 0.62% of coverage. Its best
       point has the loss-cancelling pairs at the whole node loss (NEG_SHARE 1.0, Q 14.5 at tt),
       C1 of 120 fF, the common-mode load at 30 uA, a planned tank of 245 fF a port (L 33 nH), a
       coarse span of 2.05, the pair at 0.087 mA and gm/ID 18 (38 fF a port) and an LSB of 0.88%.
       It meets coverage at tt and fast_cold and misses the high end at slow_hot by 0.62%, keeps the
       FAI's three rule misses and no more, and oscillates at 303 to 390 mVpp with shifts of 5.5% and
       9.7%. It is not adopted yet, because its pair current is not a whole number of the bias
       diode's fingers, its push source falls under the smallest contacted width and its swing lies
       under the 400 mVpp row. The same exploration found that the sizer's rule benches drew a fixed
       0.2 mA out of each port whatever the design's pair current, which starved MT1 and made P ring
       at lower pair currents. The rule benches now take the record's own sink and swing
       (``test_fai_study.py::test_rule_benches_carry_the_records_own_sink_and_swing``). Row
       rigyro:tank_plan stays printed with its figures.
     - ``test_tank.py::test_coverage_at_corner`` fails at three corners and is a listed miss;
       ``test_hand_resonance_at_tt`` holds the .ac resonance at tt, C = 100 within 0.4% of
       1 / (2 pi sqrt(L C / 2)) from the parts.
   * - F13
     - The FAI's coarse DAC switches (MW0 to MW2, NMOS passes with their gates at VDD) pass VBD to the
       unit gates only in subthreshold, so a unit's gate settles over about 100 ns after EN. In the
       startup bench at tt, C = 100, F = 1000, the stage tails carry 424 and 458 uA at 30 ns against 596
       and 638 uA at 120 ns, and the oscillation 25 ns after EN runs near 0.77 GHz where the settled
       VCO runs at 1.27 GHz. The bench's t90 judges the amplitude only, and the first bench's t90 read a
       latch that ran straight into oscillation as started.
     - moderate
     - The passes MW0 to MW2 are drawn 4 um wide in two fingers (``PASS_W`` in the tailed pair's block
       description), where they were 0.5 um. The bench counts a stretch longer than a period on one
       side as not started (``rigyro.trim.start_time``).
     - ``test_trim.py::test_start_time_counts_a_latch_as_not_started`` (both ways into the oscillation)
       and ``test_start_time_of_a_run_that_stays_latched_fails``.
       ``test_vco_tuning.py::test_frequency_settles_soon_after_enable`` runs the start-up bench at tt,
       C = 100, F = 1000 to 150 ns and asks for the frequency 20 to 25 ns after EN within 0.1% of the
       last 5 ns. With 0.5 um passes it ran 28.8% low there and came within 0.1% only about 100 ns
       after EN. With 4 um passes it runs 0.26% low at 20 ns and 0.002% low at 30 ns, and wider passes
       gain little more (0.18% at 5 um and 0.16% at 10 um in scratch runs). These figures are from the
       0.09 mA design (F14). On the adopted design (F15) the VCO runs 0.547% low 20 to 25 ns after EN and
       0.007% low 30 to 35 ns after EN, and the case stays a listed miss.
   * - F14
     - The first tailed-pair sizing could not reach 2.5 GHz in the VCO (F12). A scratch exploration of
       the sizing knobs, with the rule benches drawing the record's own pair current, found a point near
       coverage, which was then adopted: the loss-cancelling pairs at the whole node loss (NEG_SHARE
       1.0), C1 of 120 fF, the common-mode load at 30 uA, a planned tank of 245 fF a port, a coarse span
       of 2.05, the pair at 0.09 mA and gm/ID 18 (15.3 um, about 40 fF a port), a fine LSB of 0.79%, and
       the push source drawn as whole fingers of the fixed diode's unit with the source line at a sixth.
     - serious
     - Adopted. ``make sizing`` keeps the same three rule misses (headroom_peak -121 mV on MXXN,
       linear_range_l 31.8%, fsr_ghz 3.02 GHz) with Q 9.6 at tt, C = 000 and C2 71.5 fF, and
       ``signoff run signoff/fai.toml`` ends in SIGNOFF PASS (l_target 15.4% at tt, three faults
       caught). The tank plan meets coverage at tt and misses it at slow_hot (-1.17%) and fast_cold
       (-1.27%) with the 10.39% shift band, while the VCO's trim search (doc/trim_table.md) finds a code
       within 0.28% of 2.5 GHz at all three corners on the schematic. The swing at the trimmed code is
       374, 410 and 316 mVpp at tt, slow_hot and fast_cold, under the 400 mVpp row at two corners. The
       DC hysteresis fell to about 120 mV, and the DC run now gives a differential conductance 57% over
       2 gm1 gm2 / go1 (a listed miss).
     - Superseded by F15. Its figures above are from the runs on this design.
   * - F15
     - On the 0.09 mA design the VCO swung 374, 410 and 316 mVpp at its trimmed codes at tt, slow_hot
       and fast_cold, under the 400 mVpp row at two corners. The swing is 0.35 of what the pair's tail
       current would give in the tank, because the FAI's loss-cancelling pairs leave their linear range
       first and the node loss returns. Raising the pair's current alone bought little (0.15 mA gave
       457 and 409 mVpp at tt and fast_cold) and its capacitance pushed slow_hot out of reach.
     - serious
     - Adopted after a scratch exploration of five full attempts (``make sizing netlist`` and
       ``python3 -m rigyro.trim table``, the tank study for the last two) and about 25 shorter probes:
       the loss-cancelling pairs at gm/ID 9 and 0.22 um (the kit's lower Vth at that length keeps their
       tails' headroom), the PMOS sources at a Vsg of 0.65 V, C1 of 130 fF, the pair at 0.13 mA (22.1 um,
       57 fF a port) and a planned tank of 280 fF a port. Halving the loss cancelling instead dropped Q
       to 3.5 and let the common mode ring, and gm/ID 8 at 0.13 um took MQTX out of saturation.
       The trim table (``python3 -m rigyro.trim table``) gives C = 100, F = 0001 at tt, C = 111, F = 0010
       at slow_hot and C = 010, F = 0001 at fast_cold, within 0.54% of 2.5 GHz, at 463, 474 and 434 mVpp
       and 1.73 to 2.13 mA. ``signoff run signoff/vco.toml`` meets every schematic row (swing 434 to
       474 mVpp, trimmed error 0.54%, 0.49% worst of 40 samples, two codes in the window at every corner,
       t90 9.6 to 11.6 ns) and catches both faults. ``signoff run signoff/fai.toml`` ends in SIGNOFF PASS
       (l_target 12.7% at tt). ``make sizing`` keeps the same three rule misses (headroom_peak -127 mV
       on MLXP, linear_range_l 46.3%, fsr_ghz 3.24 GHz) with C2 70.8 fF and a supply of 2.49 mA.
       The costs are named in the rows they touch. The shift between the oscillation and the .ac
       resonance grows about as the square of the swing, to 20.15% at fast_cold, C = 000, F = 1111,
       so the tank plan's coverage, which takes that shift as a band at both ends, misses by 9.72% and
       15.11% (row rigyro:tank_plan), while the top code at slow_hot still oscillates at 2.56 GHz. The
       middle code runs 6.3% under the sizer's aim (DR4), the DC fold grew to about 250 mV (DR3), the
       step from C = 000 to 001 at fast_cold misses the 2% overlap by 0.69% (DR6), and the pair carries
       5.5% under its 0.13 mA at slow_hot (``test_vco_dc.py``). The top code at slow_hot now lies 2.4%
       above 2.5 GHz, where the extracted FAI's 12% higher L will take it under, so the VCO's layout
       must win that back.
     - The rows of signoff/pending and the listed misses quote this design's figures.
   * - F16
     - The VCO is laid out (``python3 -m rigyro.layout.vco``, 10470 um2), and a scratch run of
       ``signoff run signoff/vco.toml`` with the layout named finds it clean in drc and lvs (168 devices,
       13 ports) and extracts 966 fF of wiring. On that extracted netlist the trim bench's evaluations
       run 14.4% to 15.2% under the schematic's at the same code (tt, C = 100, F = 0000: 2.1598 against
       2.5333 GHz; slow_hot, C = 110: 2.0736 against 2.4399 GHz; fast_cold, C = 010: 2.1597 against
       2.5305 GHz), so the highest code at slow_hot, 2.571 GHz on the schematic, lands near 2.19 GHz and
       the trim cannot reach 2.5 GHz there. Each evaluation also took about 260 s against about 5 s on the
       schematic, because the extracted netlist holds 750 single-finger transistors and 4291 capacitors.
     - serious
     - Open. The sizer must aim past the wiring (about 18 fF on each internal node and 16 fF on each port
       of the FAI, F11) and the tank must carry the core's and the bank's wiring. The benches must fit CI
       on the extracted netlist at three corners and 40 samples: a 1.5 ns piece of the trim bench took
       51.6 s on the extracted netlist and 5.8 s with ngspice's KLU solver (``.options klu``, the same
       operating point to 1e-9), against 1.06 s on the schematic, which KLU does not speed up. A
       scratch study of whole evaluations on the extracted netlist at tt (C = 100 and 110), slow_hot and
       fast_cold (C = 100) found KLU alone at 21 to 28 s with the same frequency, and KLU with a 6 ps
       step, 3 ns of settling and a 6.235 ns run at 8.7 to 9.8 s, within 0.052% of today's frequency
       and 0.05% of its swing, with 0.057% between 6 and 3 ps. An 8 ps step misses the 0.1% half-step
       rule (0.101% at fast_cold). With KLU every point takes three Newton iterations at the full step,
       so solver tolerances change nothing, and the frequency still drifts down by about 0.2% with a
       2 ns time constant after the kick. The study puts the extracted sign-off at about 29 minutes on
       two cores with that setting, before the schematic rows and the faults. signoff/vco.toml now
       names the layout and the trim bench takes that setting (R4.5). The design is not centred for
       extraction yet, so the rows that depend on the frequency and the swing stay open with their
       extracted figures, and the fault cross_drain_open is caught by lvs.
     - ``tests/test_layout_vco.py`` (pair order and dummies, column, axis, labels, the guard-ring check
       on the FAI inside the VCO) and ``tests/test_layout_bank.py``. The extracted figures are from the
       scratch sign-off run, stopped after the first trim evaluations, the solver times from single
       ngspice runs of the saved deck, and the evaluation times from ``rigyro.trim.measure`` on a copy of
       the extracted netlist, each run in its own folder, at most three at once.
   * - F17
     - Under mismatch the schematic VCO at C = 100, F = 0000 spread with a sigma of 4.69% at tt, 4.02% at
       slow_hot and 5.02% at fast_cold over seeds 101 to 120, and the bare FAI's L with 6.45% at tt
       (``python3 -m rigyro.mismatch`` on commit 2482d6a). Drawing the mismatch of chosen groups only
       (``python3 -m rigyro.mismatch --corners tt --draw GROUP ...``, 20 seeds at tt, every other kit
       device at ``mm_ok=0``) put 4.11% in the bias chain (fai.bias, fai.code and fai.switch), 3.33% of
       it in fai.bias alone (the IBIAS mirrors, the DAC diode, the tail diode and the source line), and
       0.26% in the gm pairs with their tails and 0.60% in the PMOS sources with the common-mode loads.
       Earlier scratch runs on 12 seeds that split the chain further gave 1.89% for the IBIAS mirror
       (MRD was 0.92 um2 for 20 uA), 1.49% for the source line, and 0.90% each for the DAC and the
       tail diode.
     - serious
     - The sizer reads AVT and Abeta from design/pelgrom.csv (``python3 -m rigyro.pelgrom``, 2000 pairs
       a size at tt: NMOS 5.56 mV um and 1.22 % um, PMOS 3.27 mV um and 1.21 % um) and prints the
       predicted sigma of the stage current and of L from the chain MR, MRD, MPD, MU, MNT and MT. The
       mirrors and DAC units moved from L = 0.5 to 1.0 um, the longest length the tables hold, the DAC
       reference from 20 to 40 uA and the unit density from 2 to 4 uA/um, which doubles the tail diode.
       The tails' aim rose from 115 to 120 mV, because MT2 fell 0.4 mV under 50 mV at slow_hot,
       C = 111 without it. The prediction fell from 5.42% to 2.66% for the stage current and from 6.89%
       to 3.37% for L. The study now gives 3.46% at tt, 2.90% at slow_hot and 3.77% at fast_cold, and
       L 3.92% at tt, so the rule of 1.5% is still missed (row rigyro:vco_rule_mismatch_sigma). Drawn by
       group at tt, the bias chain now gives 3.19% and fai.bias alone 2.44%, the gm pairs with their
       tails 0.26%, the sources with the common-mode loads 0.58%, the loss-cancelling pairs 0.19%, C1
       0.02%, and the VCO's pair, tail and bank 0.14%. Other
       sizings were tried in scratch copies on 12 seeds at tt, where the adopted sizing gives
       3.84%. Mirror fingers of 2 um with an 80 uA DAC reference and a 125 mV tail aim gave 3.43%, with
       C2 at 71.6 fF of its 72 fF and L's linear-range error at 50.8%, and it was not adopted. A source
       line at a half, a third or a quarter of a source (against a sixth) gave 3.27% to 3.53%, but the
       common-mode step rang at C = 111 at a half and a third, and MKP or MT2 fell to 47 to 48 mV
       at a third and a quarter. Two more took the tables to L = 2 and 4 um. Mirrors and DAC
       units at L = 2 um with 4 um fingers, a 160 uA DAC reference, a 125 mV tail aim and a 78 mV source
       aim predicted 1.20% for the stage current and 1.44% for L, and gave 2.98% on the 12 seeds, but
       the VCO grew to 22198 um2 (limit 20000 um2) and its routing broke M2.b and M3.b. The adopted
       sizing with the mirrors at L = 2 um alone predicted 2.41% for L, left MRD 28 mV above saturation
       at slow_hot, C = 000, and grew the VCO to 17942 um2. Neither was adopted. With the bias chain at
       L = 2 um, drawing one group at a time put 1.75% in the source line, 1.22% of it in its diode MPS
       (3.6 x 0.13 um), whose single dl draw the fit leaves out (``test_pelgrom.py``, a listed miss at
       5.93 times the fitted beta term at the PMOS sources' size). The source line therefore needs a
       diode that averages that draw, or a longer L within the C2 budget, before the rule can be met.
       Splitting MPS into two or four single-finger instances, tried by editing the netlist only
       (``python3 -m rigyro.mismatch --corners tt --netlist`` on the edited copy, 20 seeds), gave 3.00%
       and 2.79% at tt against 3.46%, on other dies because the extra instances shift the draws. It
       is not built, because the sources' fingers (1.94 um) and the line's current would have to follow.
     - ``test_pelgrom.py`` (the fit against the kit's delvto by hand, and a third size),
       ``test_mismatch.py::test_predicted_inductance_sigma_against_the_samples`` (the sizer's 3.37%
       against 3.92% over 20 seeds, bar a factor of 1.6) and
       ``test_mismatch.py::test_short_form_meets_the_sigma_rule`` (six seeds, which meet 1.5% on the
       current design).
   * - F18
     - With the loss-cancelling pairs cancelling the whole node loss, the amplitude is the small
       difference of two large conductances, and the oscillation runs 11% to 22% under the .ac
       resonance. Scratch runs on the sizing of commit 2482d6a at C = 100, F = 0000 with the share at
       0.6 gave 2.7576 GHz and 337.5 mVpp at tt with the pair at 0.13 mA (against 2.5346 GHz and
       468.6 mVpp at a share of 1.0), 2.3969 GHz and 428.2 mVpp at 0.2 mA, and 1.9946 GHz and
       492.0 mVpp at 0.3 mA. The frequency sigma over six seeds stayed at 6.1% to 7.3% at every corner.
     - serious
     - The choice is the pair's tail current, not an amplitude loop. Below a share of 1.0 the tail
       current sets the swing, as the runs show, and a loop would add a detector, a filter and a
       start-up and stability study at three corners for no gain in sigma, since the bias chain carries
       the spread. The share stays at 1.0 for now: at 0.6 the swing falls under 400 mVpp at 0.13 mA,
       and a larger pair current costs 13% to 28% in frequency through the pair's capacitance and the
       FAI's compression, which the three coarse bits cannot absorb after extraction. It comes with the
       wider range of the centring for extraction.
     - ``python3 -m rigyro.rules shift`` and ``crossings`` on every design (doc/vco_rules.md), rows
       rigyro:vco_rule_shift and rigyro:vco_rule_crossing_swing.
   * - F19
     - Centred for extraction, the VCO trims into the window at every corner, but its swing fell. The
       fourth coarse bit and the compensated FAI (``make annotate``, two passes on the bank array: the
       table moved 7.79% and then 0.30%, the middle code lay +0.03% and then +0.92% from the aim) put the
       extracted middle code at 2.5231 GHz at tt. The schematic now runs about 20% above the extracted
       netlist at the same code (scratch runs of the trim bench at C = 1000, F = 1000), because the FAI's L of 17.36 nH (against 28.9 nH before) is aimed at the
       tank with its 72.4 fF of wiring on each side and C1 holds its own 22.2 fF of wiring. The trimmed
       codes swing about 300 mVpp after extraction (doc/trim_table.md) against 370 mVpp before, and the
       crossings on the schematic give 211.7 mVpp (ff, bcs, 85 C), 391.4 and 362.1 mVpp (ss at 0 C), and
       at ff, wcs, 85 C no settled oscillation; a 30 ns run there settles at 86 mVpp at C = 1000,
       F = 0000 (``python3 -m rigyro.rules crossings``). The smaller C1 raises the internal swing for a
       given port swing, as sqrt(port over internal capacitance), and the smaller L lowers the tank's
       resistance, so the FAI compresses earlier and the pair's loop gain falls. The FAI rules show the
       same: the common-mode step rings at slow_hot, C = 1111, MQTX keeps 43 mV at slow_hot, C = 1111,
       C2 reaches 73.3 fF at tt, C = 1111, and the common-mode shift at 500 mVpp reaches 55.1 mV, while
       the self-resonance rose to 4.22 GHz and now meets its rule.
     - serious
     - Open for the swing. The compact bank was built as planned (three columns of five units under the
       pair, every bit on the array's centre, the tank nets on Metal5), but it carries more tank wiring
       than the single column, because each unit's own Metal3 trunk holds 0.66 fF of its 1.89 fF a port
       and the columns need links: on the three-bit design OUTP went from 60.10 to 64.37 fF and OUTN from
       60.42 to 65.12 fF, their difference from -0.32 to -0.75 fF, and the area from 10960 to 12689 um2
       (sums of the extracted Cw capacitors, scratch runs of the bank change). Three scratch attempts to
       win the swing back were not adopted. Compensating with gm alone, C1 kept at 130 fF with its
       wiring, settled in three passes at +0.48% and gave 311 to 313 mVpp at the trimmed codes, 111 mVpp
       at ff, wcs, 85 C (C = 0011, F = 1000), a stage current of 0.72 mA against 0.62 mA at the middle
       code and C2 of 81.4 fF. A pair current of 0.18 mA put the middle code 7.2% low, gave 227.6, 158.2,
       376.2 and 363.0 mVpp at the crossings, and in its second pass the centring took the whole
       cap_cmim of C1, which the FAI's floorplan cannot draw; 0.24 mA put it 15.6% low with the same end.
       A negative-conductance gm/ID of 10 gave MQTX 52 mV but rang at two corners, with C2 at 74.5 fF.
       The larger pair of F20 raised the swing, and the floorplan now draws the FAI without C1's
       cap_cmim.
     - Row rigyro:vco_rule_crossing_swing carries the figures, and ``test_fai_chosen.py`` lists the
       FAI rules that the compensation missed. The sign-off's swing row is met since F20.
   * - F20
     - After extraction at ff, bcs passives, 85 C the VCO stopped oscillating from C = 1000 up.
     - serious
     - The pair runs at 0.4 mA and gm/ID 12, and the port sinks at L = 0.26 um.
     - ``tests/test_fast_hot.py``
   * - F21
     - A code found at 27 C leaves the 1% window at 85 C: +1.25% (tt) and +2.15% (ff, bcs).
     - moderate
     - The README says to rerun the trim search after temperature changes.
     - The held-code run in the README's VCO section
