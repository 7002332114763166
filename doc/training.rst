Training and checking
=====================

The training logic is not built yet. This page holds the rules that it must keep, so that you can build and
test it against them. The step numbers are those of the training sequence: coarse mean DAC (1), lock acquisition
over CTLE and delay codes (2), fine mean DAC (3), slicer trims (4), CTLE code search (5), trims at the kept code
(6) and delay centring (7).

Delay code
----------

The delay line takes a thermometer code of 63 lines, dly1 to dly63, from registers in the logic. The logic decodes
its 6-bit delay code into these lines and moves the code by one step per clk500 cycle, so each step switches
exactly one load of the line. A binary code that steps from 31 to 32 would switch loads all along the chain while
a clock edge is in flight, and the edge could arrive up to 31 steps early.

Rules for the training sequence
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Rule
     - What the logic does
   * - Coarse trims before lock
     - Between steps 1 and 2, both slicers are trimmed at once, each from the ones density of its own bits. Without
       this, slicer offsets of opposite sign (for example +30 mV and -30 mV against a 50 mVppd eye) leave no mean
       DAC code at which both slicers are error-free, and lock is never reached.
   * - Centre the delay early
     - The delay code is centred straight after lock, before steps 3 to 6, and centred again after the CTLE code is
       chosen. CTLE codes are then compared at the eye's centre, not at the phase that first locked, where a code
       with more group delay is sampled before its eye opens.
   * - Delay centring at code 0
     - When the left edge search in step 7 reaches delay code 0, the search walks on into the next eye, finds its
       edges too, and centres in the eye with the wider reachable span. Centring between code 0 and the right edge
       would place the sampling point up to 0.2 UI from the true centre.
   * - No all-zero seed
     - The PRBS checker rejects an all-zero seed and stays unlocked, with a failing status, until a nonzero seed is
       confirmed. A PRBS7 or PRBS15 register that holds zeros predicts zeros for ever, so a dead input (light lost
       after the mean DAC was set) would read as error-free.

Tests that the logic's bench must hold
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Expected result
   * - Training at data phases of 0, 0.25, 0.5 and 0.75 UI
     - Trains to error-free codes, sampling within 0.1 UI of the eye's centre.
   * - Opposite slicer offsets near the trim's specified coverage
     - Trains to error-free codes.
   * - Several data phases, CTLE choice
     - The chosen code's centred eye is within tolerance of the best code's.
   * - Loss of light just before the last check, and before a restart of the checker
     - Training reports no signal or lock lost, never success.
