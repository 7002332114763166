Design review
=============

The plan was reviewed before design work by reading only, against the specification and its locked limits. This
table keeps each finding with its failing case, severity, fix and the test or run that covers it. A second reading
of the plan added cases S1 to S5. Results name the run that made them; figures are from the schematic.

Severity: critical means the lane or a row fails as built; major means a row, range or budget fails in a case the
product must handle; minor means a budget is wrong but no row fails.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 22 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Built, latest result
   * - R1
     - The detector loses 16 dB at 8 GHz and 6 to 11 dB by 0.8 GHz; zeros at 1, 3 and 8 GHz leave a tail of 0.6 to
       1.5 of the main cursor.
     - critical
     - Zeros near 0.11, 1.2 and 5 GHz; at least 22 dB of peaking at code 15 at ss; TIA at least 8 GHz at ss; LA at
       least 20 dB.
     - ``ctle`` bench prints the code-15 response beside the detector's and their product; the lane's eye rows at
       ss_cold and ss_hot; the model bench prints the response from the pad to the LA at the trained code
       (``flatness_db``, within 3 dB from 0.1 to 8 GHz).
     - Built. At code 15 the CTLE peaks by 25.6 dB at ss_cold and 23.4 dB at ss_hot; the lane's eye on trained codes
       is 317.1 mV and 0.785 UI at ss_cold, 304.0 mV and 0.699 UI at ss_hot (CI); flatness 1.2 to 2.7 dB over the
       corners (CI).
   * - R2
     - A mean-DAC search for half ones ends on the eye's upper edge.
     - critical
     - Half ones only as a coarse step; after lock, the midpoint of the upper and lower error edges.
     - The lane prints the eye's centre less zero as a share of its height (row ``lane_eye_centre``, within 10 %);
       the logic bench trains at four data phases and judges each slicer's threshold against the model's eye.
     - Built. On trained codes 1.2 % at tt, -0.3 % at ss_cold, -3.1 % at ss_hot, -1.8 % at ff_cold and -9.3 % at
       ff_hot (CI); the logic bench's cases pass (CI).
   * - R3
     - The sampling phase and training's starting codes are uncontrolled; a quarter-UI error misses the eye at ss.
     - critical
     - The model takes the clock path's delay per code; training acquires lock over CTLE and delay codes and centres
       the phase last.
     - The lane prints the effective sampling instant less the eye's centre (row ``lane_sampling_offset``, within
       0.1 UI); the logic bench trains at data phases of 0, 0.25, 0.5 and 0.75 UI.
     - Built. On trained codes -0.018 UI at tt, -0.031 at ss_cold, -0.034 at ss_hot, -0.021 at ff_cold and -0.025
       at ff_hot (CI); all four phases train within 0.1 UI (CI).
   * - R4
     - Both trees sample one path as it changes; E/O pairs swap and the checker never locks.
     - critical
     - E retimed on CKB; each tree level clocked on the phase opposite its input's transitions; d16 captured on the
       clk1g edge opposite its launch.
     - ``demux`` bench: setup and hold margins at every boundary with 1 mV and 250 mV at the slicers, at least 15 ps;
       the lane compares the words with those sent.
     - Built. At tt, 28.5 ps of setup (at the retime) and 40.1 ps of hold; by hand at ss_cold 29.1 ps and 44.3 ps, at ss_hot 28.3 ps and 36.9 ps.
   * - R5
     - The d_cosim bridges' default 1 ns delays read as latency.
     - major
     - Every bridge and d_cosim delay at 1 ps, printed with the latency.
     - ``tests/test_lane_cosim.py`` runs a small d_cosim deck with one register and holds its output within 5 ps of
       the clock edge; the lane prints ``register_delay_ps`` and ``latency_ns`` (row ``latency``).
     - Built. Latency 2.09 to 2.16 ns over the corners, the register's delay 2.5 to 4.5 ps (CI).
   * - R6
     - Spreading the detector ladder with rfac and cfac moves its loss out of 16.0 to 16.5 dB.
     - major
     - The ladder is the same at every corner; only the junction and pad capacitance scale with cfac.
     - ``detector`` bench at all five corners.
     - Built. 16.27 dB, 7.52 dB/decade and 0.013 % at all five corners, judged by ``signoff run`` (see L1).
   * - R7
     - A jump of the delay code shortens a CK half-period until the dividers slip.
     - major
     - The delay line takes a thermometer code, one load a line, and the logic steps one line per clk500 cycle.
     - ``delaystep`` bench walks 31 to 32 and back and jumps 0 to 63 and back with the divider running (row
       ``delay_walk_slips``); the logic's ``delay_ctl`` test; the logic bench's case of a 2-bit word slip mid-training.
     - Built. No slip on the walk at any corner (CI); no slip on the jumps at tt, ss_cold and ff_hot (``signoff sim
       ... delaystep``); the slip case ends in lock lost or a retrained lane, never a silent success (``signoff sim
       ... logic``).
   * - R8
     - Offsets ahead of the slicers exceed the mean DAC and trim ranges.
     - major
     - 9-bit DAC over 0 to 450 uA at the pad; the later stages' offsets cancelled after CTLE1 (L2, L9); trims at the
       kept code.
     - ``meandac`` bench (rows ``meandac_range``, ``meandac_lsb``, ``meandac_monotonic``); ``chainoffset`` bench
       (row ``offset_coverage``); ``offset`` bench (rows ``offset_after_trim``, ``offset_seeds``).
     - Built. Full scale 516 to 580 uA; chain offsets as L2; 32 mismatched slicers sit 46 to 50 mV off before the
       logic's trim search and 1.5 to 2.5 mV after it (CI).
   * - R9
     - A 7-bit trim cannot hold both range and step over the spread.
     - major
     - Signed 8 bits, step at most 2.5 mV, range beyond half the LA's swing plus 4 sigma.
     - ``slicer`` bench at every corner (rows ``slicer_trim_step``, ``slicer_trim_range``).
     - Built. Largest step 1.73 to 2.21 mV; the least range margin is 17.2 mV, at ss_cold, after the trim gain was
       raised for the crossed corners (``signoff sim ... slicer``).
   * - R10
     - At 0.665 V the TIA output has no room between its cascode and CTLE1's pair.
     - major
     - No PMOS cascode; Rf 310 ohm; CTLE1 at Vgs at most 0.30 V.
     - ``headroom`` bench from 0 to 400 uA at every corner (row ``tia_ctle1_headroom``).
     - Built. Least Vds - Vdsat 37 to 62 mV over the corners (``signoff sim ... headroom``).
   * - R11
     - The TIA cannot reach 1.2 uArms of input noise at its power.
     - minor
     - The noise is measured and reported; the stretch row keeps 1.5 uArms.
     - ``tia`` bench prints the noise to 12 GHz at every corner; the model bench prints the BER at 100 uApp with
       1.5 uArms and with the measured noise.
     - Built. One half 1.52 to 2.39 uArms, the pair 2.28 to 3.43 uArms (``signoff sim ... tia``); the model's BER
       estimate at 100 uApp is 10^-3.5 to 10^-8.9 at 1.5 uArms and 10^-2.2 to 10^-3.6 at the measured noise, an
       estimate far from the 10^-12 stretch (CI).
   * - R12
     - CI time was never budgeted.
     - major
     - A CPU budget per bench; benches spread over the cores.
     - ``doc/cpu_time.md`` tables every bench's CPU minutes at each corner; the closing note of each change gives the
       wall time of CI.
     - Not met. The last CI took 34.8 minutes on 8 cores against the 30-minute aim, and 228.8 CPU-minutes against
       200, so a 2-core machine needs about 115 minutes; the miss is in the pending list (see L7).
   * - S1
     - A binary delay code stepping from 31 to 32 switches loads all along the chain while an edge is in flight, so
       the edge arrives up to 31 steps early.
     - major
     - A thermometer code of 63 lines from registers, so each step switches exactly one load.
     - ``delaystep`` bench (row ``delay_walk_slips``).
     - Built. No slip while the code walks 31 to 32 and back, at every corner (CI).
   * - S2
     - When delay code 0 lies inside the eye, the left edge cannot be reached and centring errs by up to 0.2 UI.
     - major
     - When the left search reaches code 0, walk into the next eye and centre in the wider reachable span.
     - Training at several data phases across one UI (logic bench).
     - Built. Phases 0, 0.25, 0.5 and 0.75 UI train within 0.1 UI of the eye's centre (CI).
   * - S3
     - Lock needs both slicers error-free before either is trimmed; opposite offsets leave no DAC code that works.
     - major
     - Trim each slicer coarsely from the ones density of its own bits between steps 1 and 2.
     - Training with opposite slicer offsets near the trim's specified coverage (logic bench).
     - Built. The case trains (CI).
   * - S4
     - CTLE codes are compared at the phase that first locked, where more group delay closes a code's eye.
     - major
     - Centre the delay straight after lock, and again after the CTLE code is chosen.
     - The chosen code's centred eye against the best at several data phases (logic bench).
     - Built. Every phase keeps a code within tolerance of the best (CI).
   * - S5
     - The checker seeds itself with zeros from a dead input and reports it error-free.
     - major
     - Reject an all-zero seed and stay unlocked with a failing status.
     - Loss of light before the last check and before a restart of the checker (logic bench); the checker's test.
     - Built. Both cases end in no signal or lock lost, never success (CI).

Review of the first lane
------------------------

The first transistor lane was read as a design review, and the plan for the logic, the model and the rest was read
again beside it. Findings L1 to L10 come from those readings.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 22 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Built, latest result
   * - L1
     - ``signoff`` refused the detector rows because their deck uses no supply, and asked for a reason in the row.
     - minor
     - The locked limits carry that reason; the ``tool:`` rows and the stand-in test are gone.
     - The three detector rows in ``signoff run``.
     - Built. 16.27 dB, 7.52 dB/decade and 0.013 % at all five corners (CI).
   * - L2
     - The chain's offset was never measured, and the mean DAC at the pad cancels one sign only.
     - critical
     - An 8-bit offset DAC at the LA's input cancels the offsets after CTLE1, set at each CTLE code with an
       autozero switch across CTLE2's inputs; the mean DAC carries only the mean and the TIA's offset.
     - ``chainoffset`` bench, seeds 1 to 32 with ``delvtrand`` at 25 mV / sqrt(nfin), CTLE codes 0, 8 and 15, at
       every corner (row ``offset_coverage``); the logic bench's chain offsets of 3 sigma of each sign at the LA's
       input.
     - Built. Least margin of the DAC's reach over seeds and codes 29.6 mV at tt, 25.7 at ss_cold, 39.7 at ss_hot,
       17.5 at ff_cold and 26.6 at ff_hot (CI); both chain-offset cases train
       (CI).
   * - L3
     - The lane took 14 to 20 CPU-minutes a corner and the demux bench 17 at tt.
     - major
     - The lane's preamble starts at the mean photocurrent and holds 32 bits, the run stops one word after the last
       payload word, and the solver is KLU; the demux bench walks its timing probes in one run.
     - ``make lane-step`` compares a 1.25 ps step with 1 ps at every corner; ``doc/cpu_time.md`` tables every
       bench's CPU minutes.
     - Partly met. The 1.25 ps step moved the sampling offset by 2.2 % of its scale at ff_cold and ff_hot, so the
       lane runs at 1 ps (``make lane-step``). See L6 for the lane's time; the demux bench takes 5.5 CPU-minutes.
   * - L4
     - Each corner's delay and mean DAC codes were read off that corner's own lane run.
     - critical
     - The lane runs on the codes that the RTL found on the model in the same run; no code is set by hand.
     - The lane prints its trained codes and ``train_time_us``; a training that fails leaves the lane no codes and
       fails it.
     - Built. Trained codes at every corner, for example CTLE 6, mean DAC 158 and delay 42 at tt (CI).
   * - L5
     - The TIA reaches 7.5 GHz at ss_hot with a 300 uA mean against 8 GHz, and has 1.78 to 2.39 uArms of noise
       against the 1.5 that the stretch row assumes.
     - minor
     - The model takes the measured responses and noise; the README shows both figures.
     - The model bench prints the BER at both noise figures and the TIA's measured noise.
     - Built. The bandwidth miss at 300 uA is listed in the pending list; the model's figures are as R11.
   * - L6
     - The lane cannot run in 6 CPU-minutes once training and the register are in it.
     - major
     - A budget of 8 CPU-minutes a corner with the block measurements and training; the payload ends on a word
       boundary; the model takes the clock path at a few codes.
     - ``doc/cpu_time.md``.
     - Met. In the last CI the lane took 6.9 to 7.5 CPU-minutes a corner and the wireload lane 6.3 to 7.5, once
       every process ran on one BLAS thread; in the CI before, the wireload lane took 11.8 and 12.1 at ff_cold and
       ff_hot beside the offset and block benches.
   * - L7
     - The CI budget was summed without the benches that already run.
     - major
     - A table of every bench's CPU minutes at each corner, kept with each change; the whole at or under 200.
     - ``doc/cpu_time.md``.
     - Not met. The last CI took 229.1 CPU-minutes in all, 68.0 of them in the logic's flow (``doc/cpu_time.md``);
       the miss and its attempts are in the pending list and the failure notes, and N8 follows it.
   * - L8
     - A misplaced CTLE zero moves no model row.
     - major
     - A training that ends in a failing status gives no training time, and the model bench fails.
     - ``tests/test_training.py``: a failing status prints no training time, and the bench ends with its status.
     - Built. Every corner trains, in 38.1 to 48.3 us (CI). The planted fault, the mean DAC's bias mirror at a
       tenth of its fins, ends training with the mean DAC at a rail at every corner, and CI's faults check finds
       ``training_time`` missed.
   * - L9
     - A calibration at the pad cannot cancel the chain's offset inside the TIA's range.
     - critical
     - As L2: the later stages' offsets are cancelled after CTLE1, so no TIA half leaves 0 to 400 uA.
     - As L2; the ``headroom`` bench holds the TIA from 0 to 400 uA.
     - Built, as L2.
   * - L10
     - The CTLE search would compare codes with the offset centred for another code.
     - major
     - The model holds each stage's offset where it arises, and the CTLE search runs its edge search over the
       offset DAC at each code, so each code is compared at its own centre.
     - The logic bench's chain-offset cases judge the kept code's centred eye against the best code's.
     - Built. Both cases keep a code within tolerance of the best (CI).

Review of the trained lane
--------------------------

Three reviewers read the trained lane side by side: the analog path's margins, the logic at its limits, errors and
mode changes, and the figures against their budgets, with a clean-clone CI run beside them. Findings N1 to N9 come
from that reading. N4, N5, N7 and N8 are built with the flow and the datasheet; N1, N3, N6, N9 and the ranking of
CTLE codes from N2 follow with the front end's margin, and the zero-error checks of N2 with the training to an
error-free eye.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 22 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Built, latest result
   * - N1
     - At ff_hot, trained code 8 and 200 uApp, the whole chain's noise is 2.42 mV rms to 12 GHz at the LA's input
       against the 1.55 mV that the model takes from the TIA pair alone, and the error rate is about 1e-3.
     - critical
     - The model takes the whole chain's noise from a ``.noise`` of the front-end deck, and the front end is
       redesigned for margin.
     - Own row ``ber_at_200uapp``, at least 12 at every corner, with the whole chain's noise and 1 ps rms jitter;
       the model bench prints each stage's share, ``sensitivity_uapp``, ``flatness_pp_db`` and
       ``ber_at_100uapp_chain``; ``tests/test_model_noise.py``; ``make bound`` (``doc/bound.md``).
     - Built, row not met. The ``.noise`` runs at codes 0, 5, 10 and 15 in every fit (about 5 CPU-seconds) and
       matches the review's 2.42 mV at ff_hot, code 8, on the first front end. The front end for margin
       (``doc/front_end.md``) raises -log10 BER at 200 uApp from 2.3 to 5.2 to 9.7 at tt, 13.4 at ss_cold, 8.5 at ss_hot, 5.7 at ff_cold, 3.8 at ff_hot (CI); the fast corners lose
       it to noise above 12 GHz. Pending with three attempts.
   * - N2
     - From step 3 on a window counts as open with up to 8 errors a slicer in 2048 bits, so a lane near 4e-3 ends
       done.
     - critical
     - Codes ranked by their opening extrapolated to the target rate; checks, the no-eye verdict and a final dwell at
       zero errors.
     - Logic bench cases in which a lane at about 1e-4 ends in a failing status, at tt and ff_hot.
     - Ranking built: step 5 keeps the two widest codes at the 4e-3 contour, probes their zero-error edges and keeps
       the larger opening extrapolated to Q 7.03 (``doc/training.rst``), worst case 89.2 us. Own row
       ``ctle_code_distance`` not met: 5 at tt, 3 at ss_cold, 2 at ss_hot, 1 at ff_cold, 7 at ff_hot (CI), since the best code at 1e-12 is not among the finalists.
       The zero-error checks and the dwell follow with the release.
   * - N3
     - A logic that keeps the lock code 8 passes the logic bench at every corner.
     - major
     - As N2's test, with a planted fault that keeps the lock code.
     - The logic bench's training cases count the trained model lane's errors over 102,400 bits a slicer and fail
       on any; a case holds the kept code within one of the model's best at 1e-12; ``tests/test_trained_lane.py``
       (a lane at about 1e-4 fails); ``tests/logic/test_logic_keep_lock_fault.py`` applies
       ``logic_ctle_keeps_lock.patch`` on a lighter detector whose best code lies 4 from the lock code.
     - Built. The patch is caught ("kept CTLE code 8 lies 4 codes from code 4"). Two cases fail and are listed
       (``logic_failures``): the kept code 3 from the best at tt, and a mean past the DAC ending its rail in step 3;
       the unpatched logic keeps code 6 on the lighter detector, an expected failure.
   * - N4
     - Light removed after training leaves STATUS done and LOCKED at 1; light lost in step 5 reads "no open eye", in
       step 1b "trim at a rail".
     - major
     - LOCKED falls, with no re-seed, after 16 errored words in a row; STATUS gains sticky loss-of-lock and
       loss-of-signal bits, cleared by writing 1; a free-running window of 128 words flags loss of signal when its
       ones fall outside the lock step's limits; a window at zero trims judges the light before every rail or no-eye
       verdict.
     - Logic bench cases "light lost after training", "light lost in step 5" and "light lost in step 1b", and the
       signal monitor's own cocotb tests (``tests/logic/test_logic_blocks.py``).
     - Built. The three cases pass, and the logic bench ran 28 cases with no failure (CI).
   * - N5
     - The flow would check the 1 GHz to 500 MHz crossing over 1.0 ns, with a hold check that does not exist; the
       stock frontend stops at the package; the reset enters both domains unsynchronised.
     - major
     - clk500 generated from clk1g's falling edges with the divider's delay from the demux bench as its source
       latency, ``d16`` input delays on clk1g from the trees' clock-to-output, synthesis through slang, and one reset
       synchroniser in each clock domain.
     - ``flow`` bench with the rows ``flow_*`` and own row ``flow_crossing_window``; the planted fault
       ``flow_clk500_default_edges.patch``; ``tests/test_flow.py`` times both constraint files on one crossing in
       OpenSTA.
     - Built. Worst setup slack 224 ps and hold slack 21 ps over the slow and fast corners under a 5 % derate,
       the crossing checked over 507.31 ps, 0 ps off the lane's, with 348 ps of slack, and no violation left after
       routing (CI). The planted fault moves the window by 500 ps and is caught. The platform's DRC deck is not run,
       so ``flow_drc`` stays pending.
   * - N6
     - The model's agreement is judged after the limiter, where a CTLE response from code 3 in place of code 8 moves
       the eye by 0.1 %.
     - major
     - The model starts as the lane does, and an own row compares the eye at the LA's input within 20 %.
     - Own row ``model_agreement_la_input`` on the eye at CTLE3's output, lane against model, same bits and
       measure, within 20 % at every corner.
     - Built. The compared model eyes start from the mean; ``lane.model_la_input_error_pct`` 1.06 % at tt, 2.91 % at ss_cold, 1.57 % at ss_hot, 0.21 % at ff_cold, 0.53 % at ff_hot (CI).
       CTLE code 3 in place of code 8 at ss_cold reads -59.4 % there against 5.3 % at the slicers;
       ``tests/test_la_input_agreement.py``.
   * - N7
     - Slicer O's instant was taken from CK falling, but CKB, which clocks it, rises 0.8 to 1.2 ps earlier.
     - minor
     - The lane times slicer O from CKB's rising crossings and slicer E from CK's.
     - ``tests/test_lane_measure.py``: a CKB that leads CK's falling edge moves O's instant, and a CKB that never
       crosses fails.
     - Built. ``lane_sampling_offset`` from -0.021 UI at tt to -0.038 UI at ss_hot against 0.1 (CI), from -0.018
       and -0.034 when O was timed from CK falling.
   * - N8
     - CI's CPU time depends on the machine, and it passed its 200 CPU-minutes before the flow and two more faults.
     - major
     - Cut solver work, never a check or a corner; ``doc/cpu_time.md`` gives the lane's time alone beside CI's.
     - ``/usr/bin/time`` of ``.ci/run`` on a clean clone; ``doc/cpu_time.md``.
     - Not met. CI took 229.1 CPU-minutes and 55.6 minutes on 8 cores, the flow 68.0 of them; without the flow
       and the two new faults it would have taken about 156, against 228.8 before. On two of this machine's cores
       CI took 119.8 minutes and 236.5 CPU-minutes. ``make lane`` alone took 7.8 CPU-minutes
       (``doc/cpu_time.md``). The miss and its attempts are in the pending list and the failure notes.
   * - N9
     - On detectors at the low end of the slope range, or lighter than the nominal one, training ends in "no open
       eye" or "mean DAC at a rail".
     - critical
     - The CTLE's range and the training cover 5 to 10 dB per decade and a lighter detector at every corner.
     - Training cases on the model on three detectors of ``tests/cases/detectors.json`` (5 and 10 dB per decade at
       16.3 dB, and 8 dB at 8 GHz), in the logic bench at tt and the model bench at tt and ff_hot, own row
       ``detector_training``; step 3 calls a rail only where its search ran to the DAC's own end.
     - Built. tt: 3 of 3 ended done; ff_hot: 2 of 3 ended done (CI).

Review of the plan for the margin and the release
-------------------------------------------------

One reviewer read the plan for the front end's margin and the release against the findings above. P1 to P5 come from
that reading.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 22 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Built, latest result
   * - P1
     - With the whole chain's noise, ff_hot has Q about 2.5 at the LA's input, so the new noise alone, or zero-error
       training alone, ends training in a failing status there and takes ``training_time`` and the lane rows with it.
     - critical
     - The new noise lands in one change with the redesigned front end; the zero-error checks come after it.
     - ``training_time`` and the lane rows at every corner in CI.
     - Built. training_time 57.5 us, 52.7 us, 50.4 us, 48.5 us, 37.3 us and no lane error at any corner (CI).
   * - P2
     - A final dwell and zero-error searches at every code pass 100 us.
     - major
     - Zero-error edges by a probe or two inward from the 4e-3 edges at the few best codes.
     - ``tests/logic/test_logic_time.py`` against the worst-case sum of ``doc/training.rst``.
     - Built for the ranking: two finalists, worst case 89.2 us. The dwell follows with the release.
   * - P3
     - The 200 uApp row may be out of reach with the first TIA.
     - major
     - A bound first: an ideal equaliser behind the measured TIA pair.
     - ``make bound``, ``doc/bound.md``, ``tests/test_bound.py``.
     - Built. On the first front end the bound is Q 6.81 at ss_hot and 7.95 to 9.49 elsewhere; with half A's noise
       alone, Q 9.5, which the front end for margin takes by filtering half B.
   * - P4
     - CI passes 200 CPU-minutes with the flow and two more faults.
     - major
     - The chain's ``.noise`` at four codes with interpolation; the layout fault stops after the floorplan.
     - ``/usr/bin/time`` of ``.ci/run``; ``doc/cpu_time.md``.
     - Not met: CI took 286.9 CPU-minutes (16,789.8 s user and 362.5 s system) and 72.1 minutes on 8 cores at commit 4b49941; pending as ci_cpu_time.
   * - P5
     - Three planned tests could not fail: a crossing slack only printed, a keep-lock search at a corner whose best
       code is the lock code, an edge search one step short inside the CTLE tolerance.
     - major
     - An own row on the crossing's window; a lane whose best code lies 3 or more from the lock code; an own row on
       the kept code's distance from the best at every corner.
     - ``flow_crossing_window``; ``tests/logic/test_logic_keep_lock_fault.py``; ``ctle_code_distance``.
     - Built. The layout fault moves the window by 500 ps; the keep-lock patch is caught on a lighter detector
       whose best code is 4; ``ctle_code_distance`` is pending.
