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
       ss_cold and ss_hot. The model's flatness check is not built.
     - Built except the model. At code 15 the CTLE peaks by 24.0 dB at ss_cold and 26.5 dB at ss_hot (``signoff sim ... ctle``); the lane's eye is 254.9 mV and 0.732 UI at ss_cold, 280.0 mV and 0.712 UI at ss_hot (``signoff sim ... lane``).
   * - R2
     - A mean-DAC search for half ones ends on the eye's upper edge.
     - critical
     - Half ones only as a coarse step; after lock, the midpoint of the upper and lower error edges.
     - The lane prints the eye's centre less zero as a share of its height (row ``lane_eye_centre``, within 10 %);
       the cocotb training case is not built.
     - Lane print built. 0.5 % at tt, 0.9 % at ss_cold, 1.9 % at ss_hot, 3.5 % at ff_cold and 7.2 % at ff_hot, at hand-set codes (``signoff sim ... lane``).
   * - R3
     - The sampling phase and training's starting codes are uncontrolled; a quarter-UI error misses the eye at ss.
     - critical
     - The model takes the clock path's delay per code; training acquires lock over CTLE and delay codes and centres
       the phase last.
     - The lane prints the sampling instant less the eye's centre (row ``lane_sampling_offset``, within 0.1 UI); the
       cocotb phase cases are not built.
     - Lane print built, at hand-set codes. +0.012 UI at tt, +0.010 at ss_cold, -0.016 at ss_hot, +0.014 at ff_cold and +0.008 at ff_hot (``signoff sim ... lane``).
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
     - A small d_cosim deck with one register; the latency rows.
     - Not built (logic and latency bench pending).
   * - R6
     - Spreading the detector ladder with rfac and cfac moves its loss out of 16.0 to 16.5 dB.
     - major
     - The ladder is the same at every corner; only the junction and pad capacitance scale with cfac.
     - ``detector`` bench at all five corners.
     - Built. 16.27 dB, 7.52 dB/decade and 0.013 % at all five corners (``tests/test_detector.py``; the sign-off tool does not judge these rows yet, as the pending list says).
   * - R7
     - A jump of the delay code shortens a CK half-period until the dividers slip.
     - major
     - The delay line takes a thermometer code, one load a line, and the logic steps one line per clk500 cycle.
     - ``delaystep`` bench walks 31 to 32 and back and jumps 0 to 63 and back with the divider running (row
       ``delay_walk_slips``); the cocotb slip case is not built.
     - Bench built. No slip on the walk at any corner (CI); no slip on the jumps at tt, ss_cold and ff_hot (``signoff sim ... delaystep``).
   * - R8
     - Offsets ahead of the slicers exceed the mean DAC and trim ranges.
     - major
     - Chain offsets within 25 uA sigma at the TIA input; 9-bit DAC over 0 to 450 uA; trims at the kept code.
     - ``meandac`` bench (rows ``meandac_range``, ``meandac_lsb``, ``meandac_monotonic``); the chain-offset bench is
       not built.
     - DAC built. Full scale 516 to 580 uA, largest step 1.16 uA, least step 0.99 uA over the corners (``signoff sim ... meandac``).
   * - R9
     - A 7-bit trim cannot hold both range and step over the spread.
     - major
     - Signed 8 bits, step at most 2.5 mV, range beyond half the LA's swing plus 4 sigma.
     - ``slicer`` bench at every corner (rows ``slicer_trim_step``, ``slicer_trim_range``).
     - Built. Largest step 1.57 to 1.96 mV; the least range margin is 0.54 mV, at ss_cold (``signoff sim ... slicer``).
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
     - ``tia`` bench prints the noise to 12 GHz at every corner; the model's two BER figures are not built.
     - TIA print built. 1.78 to 2.39 uArms over the corners (``signoff sim ... tia``).
   * - R12
     - CI time was never budgeted.
     - major
     - A CPU budget per bench; benches spread over the cores.
     - The closing note of each change gives the wall time of CI and each bench's CPU minutes.
     - Partly met. CI took 24 to 31 minutes on 8 cores against the 30-minute aim, with 180 to 230 CPU minutes of
       benches, so a 2-core machine needs about 1.5 to 2 hours. Minutes a run in the last CI: lane 18.5 to 20.7 a
       corner (about 17 alone, against the plan's 6), demux 16.9, clock 5.5 to 9.3, delaystep 2.7 to 3.1, slicer 1.1
       to 1.5, headroom 0.3 to 0.8, ctle and meandac under 0.5.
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
     - Training at several data phases across one UI.
     - Not built (training pending); the rule is in the training description.
   * - S3
     - Lock needs both slicers error-free before either is trimmed; opposite offsets leave no DAC code that works.
     - major
     - Trim each slicer coarsely from the ones density of its own bits between steps 1 and 2.
     - Training with opposite slicer offsets near the trim's specified coverage.
     - Not built (training pending); the rule is in the training description.
   * - S4
     - CTLE codes are compared at the phase that first locked, where more group delay closes a code's eye.
     - major
     - Centre the delay straight after lock, and again after the CTLE code is chosen.
     - The chosen code's centred eye against the best at several data phases.
     - Not built (training pending); the rule is in the training description.
   * - S5
     - The checker seeds itself with zeros from a dead input and reports it error-free.
     - major
     - Reject an all-zero seed and stay unlocked with a failing status.
     - Loss of light before the last check and before a restart of the checker.
     - Not built (logic pending); the rule is in the training description.
