Training and checking
=====================

The logic trains the lane by itself. You start it with the ``START`` bit of the command register, and it sets the
offset DAC, the mean DAC, both slicer trims, the CTLE code and the delay code in turn, each from error and ones
counts of the received PRBS, and ends with a status that names the step where it stopped. Every step has a
time-out, the whole training ends within 100 us, and no failure leaves it hanging. The modules are ``prbs_chk``
(checker), ``win_count`` (counting windows), ``signal_monitor`` (free-running ones windows), ``offset_cal``
(steps 0, 1, 1b, 3, 4 and 6), ``ctle_search`` (step 5), ``delay_search`` (the delay centring of steps 2 and 7),
``delay_ctl`` (the delay line's thermometer code), ``scan_seq`` (margin scan), ``rx_ctrl`` (the sequence),
``rx_regs`` (registers) and ``rst_sync`` (the reset synchroniser of each clock domain), under ``rx_logic``. The
register map is in the guide Registers.

Checker and windows
-------------------

The checker takes PRBS7 or PRBS15 as the ``CHECKER`` register selects, inverted if you set its invert bit. It seeds
itself from the last 7 or 15 bits of a received word, and it counts itself locked once the next two words match
its prediction. It then runs free, so a slip or a lost light shows as errors instead of a silent re-seed. A seed of
zeros is rejected, so a dead input never locks, and a bit that is not checked counts as an error. The error counters
of slicer E (even word bits) and slicer O (odd word bits) saturate. While it runs free, the lock flag falls after 16
words in a row that each hold an error and rises again after 16 error-free words in a row, with no new seed, so
``LOCKED`` shows a slip or a lost light within 32 ns. Training reads only the error counts, so the flag changes
nothing in it.

The signal monitor counts the ones of both slicers in windows of 128 words, back to back from reset, and a window
with fewer than 256 or more than 3840 ones holds no signal. These are the limits of the lock step's own test. Once
training and the scan are idle, a fall of the lock flag and a window with no signal set the sticky bits
``LOSS_OF_LOCK`` and ``LOSS_OF_SIGNAL`` of the status register.

Every measurement is a window of 16 words of settling and then 128 or 64 counted words. The edge searches of the
mean DAC, the trims and the CTLE code, the checks and the margin scan count 128 words. The ones searches of steps
0, 1 and 1b, the lock attempts and the probes of the delay centrings count 64, which is enough: an error-free
window of 64 words still holds more ones than zeros of PRBS7 among each slicer's 1024 bits (at least 513), and a
delay edge needs only a few errors. A 1024-bit window of PRBS15 can hold fewer ones than zeros, so training needs
PRBS7 at the input and fails on PRBS15; select PRBS15 after training to check it. Settling starts only once the
delay line has reached its code. A window that asks for a new seed gets one midway through its settling.

From step 3 on, a window counts as open when each slicer holds at most 8 errors in a 128-word window, or 4 in a
64-word one: the eye's contour at an error ratio of about 4e-3. Step 5 also finds error-free edges at its
finalists (see CTLE ranking at the target rate). A rule of zero errors reads a noisy eye as closed.
At 200 uApp and the fast hot corner the model puts 1.6 mV rms of noise against an eye 12 mV tall at the LA's
input, and every code of the CTLE search then opened by 2 offset codes or less, under the 4 that count as an eye.
The contour is wider than the error-free span by about 0.9 noise sigma each side, and the noise differs between
CTLE codes, so step 5 ranks its finalists by an opening extrapolated from both contours. A search can end a window
once either slicer passes its limit, or once every slicer it still searches has passed it. The margin scan keeps
the rule of zero errors.

Sequence
--------

Step 1b reports as step 8 in the status register.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Step
     - What the logic does
     - Ends with
   * - 0
     - Raises autozero at CTLE code 8, with both trims at 0, and sets the offset code by an 8-step binary search
       for half ones over both slicers. Lowers autozero.
     - offset at a rail, if every probe fell on one side
   * - 1
     - Sets the mean DAC by a 9-step binary search for half ones over both slicers.
     - no signal, if even code 1 gives no more than half ones; mean DAC at a rail, if code 511 still gives more
   * - 1b
     - Sets both trims at once by 8-step searches, each for half ones among its own slicer's bits.
     - no signal, if the first probe holds too few or too many ones; trim at a rail
   * - 2
     - Tries CTLE codes 8, 12, 4, 15 and 0 at delay codes 0, 8 and on to 56, walking the delay up for one code and
       down for the next, each attempt with a fresh seed. The first attempt with at most 16 errors in each slicer
       locks. The delay is then centred between its left and right edges, found by binary search to 1 code, with
       the rule for code 0 below, and the centre is checked.
     - no open eye at any code, or no signal if a whole window then holds fewer than 256 or more than 3840 ones
   * - 3
     - Finds the upper and lower error edges of the mean DAC within 128 codes of its value, by binary search to
       2 codes, and sets it to their midpoint. An edge that lies beyond the search's reach leaves the last
       error-free code of the reach in its place, so an eye wider than the reach is centred between the edge
       found and that code.
     - mean DAC at a rail, if an edge search runs to the mean DAC's code 0 or 511 with no error
   * - 4
     - Finds each trim's upper and lower edges from its own slicer's errors, both slicers at once, and sets each
       trim to its midpoint.
     - trim at a rail
   * - 5
     - At each of the 16 CTLE codes, first checks the start point in a window of its own, then finds the upper and
       lower edges of the offset code by binary search to 1 code, from errors of both slicers, within 32 codes of
       the start, which takes 5 steps each side. A code whose start point reads errors counts as closed. The walk
       starts at the locked code, goes up to 15, then down from the code below it to 0, and each code starts at
       its open neighbour's midpoint. The 2 codes with the widest openings (the first visited ahead, if two tie)
       are the finalists. At each, the search steps inward from each edge, one offset code a window, to the
       first window with no error, at most 2 probes a side. The finalist with the widest opening extrapolated to
       an error ratio of 1e-12 is kept (the wider one, if they tie), and the offset is set to that code's own
       midpoint.
     - no open eye at any code, if no code opens by 4 codes or more; offset at a rail, if the kept code's edge
       lies at the end of its search, 31 codes from its start or at the end of the offset code
   * - 6
     - Sets both trims to the midpoints of their edges at the kept code, as in step 4.
     - trim at a rail
   * - 7
     - Centres the delay again, as in step 2.
     - done

CTLE ranking at the target rate
-------------------------------

The noise at the LA's input differs between CTLE codes, so the code that opens widest at the 4e-3 contour need not
open widest at an error ratio of 1e-12. Step 5 therefore ranks its finalists by the opening that two contours
extrapolate to Q 7.03, the Q of 1e-12.

Each edge that a binary search finds is the last code that passed, with the next code out failing, so it sits
where a window passes about half the time. You get each contour's Q from the window's statistics. A slicer
counts 2048 bits in a 128-word window, and near an edge only the bits of one level, about 1024, can fail. A
window passes the 4e-3 rule when both slicers hold at most 8 errors, which happens half the time when each slicer
passes with a chance of 0.707, that is at a Poisson mean of 7.17 errors in 1024 bits: an error ratio of 7.0e-3
and Q 2.46. A window is error-free half the time at a mean of ln 2 / 2 errors a slicer: 3.4e-4 and Q 3.40.

With Gaussian noise of sigma at an edge, the threshold at Q lies Q times sigma inside the noiseless level, so the
gap between the two contours is (3.40 - 2.46) sigma. Extrapolated to Q 7.03, each edge lies (7.03 - 3.40) /
(3.40 - 2.46) = 3.86 gaps inside the error-free edge, and the opening is

    opening at 1e-12 = opening at 4e-3 - 4.86 x (upper gap + lower gap)

in offset codes. The logic works this in sixteenths of a code, as 16 times the 4e-3 opening less 78 times the sum
of the gaps, in 14 bits. A side whose 4e-3 edge window held no error has a gap of 0 and takes no probe. A side
whose 2 probes both held errors counts a gap of 3, the least it can have. The kept offset is the midpoint of the
4e-3 edges, which is also that of the extrapolated edges when the noise is the same at both levels.

Each gap is a whole number of offset codes, so one code of gap moves a finalist's extrapolated opening by 4.86
codes, and the ranking tells the finalists apart only when their gaps differ by a code or more. The ranking
chooses between the 2 finalists only, and a code outside them is never probed. These limits keep the worst case
inside the design's budget of 90 us, since 3 finalists would take 4 windows more, 90.39 us in all.

Before any rail or no-eye verdict of steps 1b to 6, training counts one window of 128 words with both trims at 0,
and if that window holds fewer than 256 or more than 3840 ones, the status reads no signal in that step instead.
The trims then return to the codes that the search left. The trims are set to 0 because a trim search in the dark
centres each slicer on its own noise, which reads as half ones, while untrimmed slicers see the mean DAC's current
with no photocurrent to balance it and all read one way. Step 1b also reads no signal when its first probe, at
both trims 0, holds fewer than 128 or more than 1920 ones in its 64 words, since step 1 left half the ones there.
Light lost in the middle of training thus reads no signal, not trim at a rail or no open eye. Step 0 keeps its
verdict because the autozero switch shorts the input, and step 1 keeps its own, because its search is itself a
ones test that ends in no signal on a dark input.

After steps 2 to 7 one window checks the chosen codes. On more errors than the open limit the checker is seeded again and a second window
checks. If that fails too, the status is lock lost in that step, or no signal if the second window holds fewer
than 256 or more than 3840 ones. When step 2 or step 7 has moved to another eye, its first check seeds the checker
too.

Delay code
----------

The delay line takes a thermometer code of 63 lines, dly1 to dly63, from registers in the logic, line k high when
k is at most the code. The logic moves its 6-bit code by one step per clk500 cycle towards the code that training
or the registers ask for, so each step switches exactly one load of the line and no clock edge is cut short. A binary
code that steps from 31 to 32 would switch loads all along the chain while a clock edge is in flight, and the edge
could arrive up to 31 steps early.

The trained delay code holds at the temperature and supply at which training ran. The clock reaches the slicers
through the clock buffer and the delay line, whose inverter delays grow with heat and a low supply while the data
path's delay barely moves, so the sampling instant walks through the eye when either moves after training. Train
again after such a change.

Rules for the training sequence
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Rule
     - What the logic does
   * - Coarse trims before lock
     - Step 1b trims both slicers at once, each from the ones density of its own bits. Without this, slicer
       offsets of opposite sign (for example +30 mV and -30 mV against a 50 mVppd eye) leave no mean DAC code at
       which both slicers are error-free, and lock is never reached.
   * - Lock at a marginal point
     - A window of PRBS holds slightly more ones than zeros, so a search for half ones ends where the weakest ones
       of the pattern begin to flip, at the eye's edge. Lock attempts, the delay centring of step 2 and its check
       therefore pass with at most 1 error in 64 bits of each slicer: 16 in a 64-word window, 32 in a 128-word
       one. From step 3 on every window must hold no more than the open limit of 8 or 4. Steps 3 and 4 start
       from that edge, so their search towards it finds no open code and keeps the starting code, and their
       midpoints fall inside the eye.
   * - Centre the delay early
     - The delay code is centred straight after lock, before steps 3 to 6, and centred again after the CTLE code is
       chosen. CTLE codes are then compared at the eye's centre, not at the phase that first locked, where a code
       with more group delay is sampled before its eye opens.
   * - Delay centring at code 0
     - When the left edge in step 2 or step 7 lies at delay code 0, the logic looks for the next eye up, at 4-code
       steps from the right edge with a fresh seed at each, for at most 6 probes. It finds that eye's edges and
       centres in the eye with the wider span within codes 0 to 63. A right edge at code 63 is treated the same
       way, looking down. Centring between code 0 and the right edge would place the sampling point up to 0.3 UI
       from the true centre, and in step 2 the checks of steps 3 to 6 would then run in a marginal eye.
   * - Each CTLE code's own edges
     - Step 5 checks each code's start point before it searches that code's edges, and takes the edges to 1
       offset code. An edge search that assumed its start error-free would give a code whose eye misses the start
       a width it does not have, and edges to 2 codes would make most codes tie with the locked code, which is
       visited first.
   * - No all-zero seed
     - The checker rejects a seed of zeros and stays unlocked, and an unlocked checker counts every bit as an
       error. A PRBS7 or PRBS15 register that holds zeros predicts zeros for ever, so a dead input (light lost
       after the mean DAC was set) would otherwise read as error-free.
   * - No signal before a failing verdict
     - A search whose input has gone dark ends at a rail or finds no eye, so the ones of a whole window at both
       trims 0 decide between no signal and the search's own verdict.
   * - Lock lost without a re-seed
     - The checker never seeds itself again once locked, so a slip cannot hide. Its lock flag follows the errors
       instead, falling after 16 errored words in a row.

Statuses
--------

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Code
     - Status
   * - 0
     - idle, never trained
   * - 1
     - busy
   * - 2
     - done
   * - 3
     - no signal
   * - 4
     - mean DAC at a rail
   * - 5
     - offset at a rail
   * - 6
     - trim at a rail
   * - 7
     - no open eye at any code
   * - 8
     - lock lost in the step that the step field names
   * - 9
     - time-out of the step that the step field names
   * - 10
     - time-out of the whole training at 100 us

A write to any register while training or the scan runs is refused with ``PSLVERR`` and sets the write-refused
flag of the status register. It does not change the training's status.

Time
----

A window of 128 words with its hand-over to the next takes 146 cycles of clk500 (292 ns), and one of 64 words 82
cycles. The table counts every window whole, as if no window stopped at an error, every search took its longest
path, the lock came at the last attempt, both delay centrings looked for a second eye, and every check needed its
second window. It bounds the delay walks, one cycle a line, and counts the control cycles between windows of each
step, from the last window of the step before it. This worst case is 89.20 us. The tests in ``tests/logic`` check
the table's sums, and check each step of a training against its rows. A rail or no-eye verdict of steps 1b to 6
then takes one more window of 128 words (146 cycles, 0.29 us). That window ends a failing training, never one that
ends done, and it counts against the whole training's time-out at 100 us, not against the step's.

.. list-table::
   :header-rows: 1
   :widths: 32 11 11 11 11 12 12

   * - Step
     - Windows of 128 words
     - Windows of 64 words
     - Walk cycles
     - Control cycles
     - Cycles
     - Time (us)
   * - 0, offset zero
     - 0
     - 8
     - 0
     - 1
     - 657
     - 1.31
   * - 1, coarse mean DAC
     - 0
     - 9
     - 0
     - 4
     - 742
     - 1.48
   * - 1b, coarse trims
     - 0
     - 8
     - 0
     - 4
     - 660
     - 1.32
   * - 2, lock attempts
     - 0
     - 40
     - 343
     - 3
     - 3626
     - 7.25
   * - 2, delay centring and check
     - 2
     - 26
     - 318
     - 14
     - 2756
     - 5.51
   * - 3, fine mean DAC and check
     - 14
     - 0
     - 0
     - 6
     - 2050
     - 4.10
   * - 4, trims and check
     - 14
     - 0
     - 0
     - 6
     - 2050
     - 4.10
   * - 5, CTLE search and check
     - 186
     - 0
     - 0
     - 97
     - 27253
     - 54.51
   * - 6, trims at the kept code and check
     - 14
     - 0
     - 0
     - 6
     - 2050
     - 4.10
   * - 7, delay centring and check
     - 2
     - 26
     - 318
     - 16
     - 2758
     - 5.52
   * - total
     - 232
     - 117
     - 979
     - 157
     - 44602
     - 89.20

The lock attempts walk the delay line from wherever it stood to code 0 (63 lines at most) and then 56 lines for each
CTLE code. A centring probes each edge of the first eye at most 6 times, hunts 6 times, and takes 2 probes for the
near edge and 6 for the far edge of the second eye; its walks come to at most 318 lines. The CTLE search takes 11
windows at each of 16 codes (the start point and 5 probes for each edge) and then 2 probes inward of each edge of
its 2 finalists.

Each step times out a quarter above its own worst case, and the whole training at 50000 cycles (100 us). The status
then names the step that was running, and every search is stopped. A time-out in a delay centring leaves the delay
code where the centring had it, so the delay line stands still once training has ended (see Delay code for the
temperature and supply that its code holds at). You can shorten one step's time-out with the ``TIMEOUT`` register
(see the guide Registers), for example to see a time-out on a live lane.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Step
     - Worst case (cycles)
     - Time-out (cycles)
   * - 0
     - 657
     - 821
   * - 1
     - 742
     - 927
   * - 1b
     - 660
     - 825
   * - 2
     - 6382
     - 7977
   * - 3
     - 2050
     - 2562
   * - 4
     - 2050
     - 2562
   * - 5
     - 27253
     - 34066
   * - 6
     - 2050
     - 2562
   * - 7
     - 2758
     - 3447

Margin scan
-----------

The ``SCAN`` bit of the command register starts the margin scan, which you run after training. At each delay code
from 0 to 63 it seeds the checker afresh at the trained trims and counts each slicer's errors in one window (the
bathtub at zero offset), then finds each slicer's upper and lower trim edges by binary search to 2 codes, as in
step 4. A slicer with errors at the trained trim reads both edges at the trained trim. The edges over delay code
give the eye's contour. The scan then walks back to the trained delay code and seeds the checker there. It takes
at most 833 windows and about 244 us, and it times out at 151840 cycles. The scan keeps each delay code's edges and
errors in a ring of 64 entries that it fills in the order it visits the codes, so that no read multiplexer sits
across the results. Once the scan is done you read ``SCAN_EDGES`` and then ``SCAN_ERRORS`` 64 times, and each read
of ``SCAN_ERRORS`` moves the ring on to the next code, from code 0 to code 63. ``SCAN_INDEX`` gives the code of the
entry shown, as the guide Registers, section Scan results, describes.

Tests
-----

``tests/logic`` holds the logic's own tests, run by pytest on Icarus through cocotb, and a lint of every file with
Yosys (``read_slang``) and Verilator (``--lint-only -Wall``). Each module is tested against answers known in the
test: the checker against Python PRBS7 and PRBS15 sequences with bursts of errors one word short of the lock rule
and one word over, the signal monitor against windows one bit inside and outside its limits, the searches against
small plants (for example slicers with offsets of +20 and -20 codes), the sequence against stand-ins that fail or
stall each step in turn, with and without light in the window before the verdict, the registers' sticky bits
against events while idle and while busy, the scan's ring of results against 65 reads in order, reads while busy
and a scan cut short after 10 codes, and the whole logic against a lane reduced to a diamond eye of known
centre, with its light lost after training and in steps 1b and 5. A reset test fails on any unknown output of
``rx_logic`` after reset and reports their count. The planted logic fault's patch has a test of its own that applies
it to a copy of the logic and lints the copy. A second planted fault, a CTLE search that keeps the lock code, has a
test that applies it to a copy and runs the lighter detector's case alone on the copy, against a lane fitted at tt
and kept in ``tests/cases``, and that case must fail on it.

The logic's bench against the lane's model must also hold these cases. Every case that must end done also counts
the trained model lane's own errors over 50 windows, 102400 bits a slicer, after training, and fails on any error,
so a lane at an error ratio of 1e-4 fails with a chance of about 1 - 5e-5.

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
   * - Kept CTLE code at the target rate, at data phase 0
     - The kept code lies within one code of the code whose statistical eye at the LA's input opens widest at
       an error ratio of 1e-12 in the model, with 1 ps rms of jitter.
   * - Detectors of 5 and 10 dB per decade with 16.3 dB at 8 GHz, and a lighter one of 8 dB at 8 GHz
     - Trains to error-free codes. On the lighter detector, whose best code lies furthest from the lock code,
       the kept code also lies within one code of the best at 1e-12. The model bench runs the same three
       detectors at tt and ff_hot.
   * - Loss of light just before the last check, and before a restart of the checker
     - Training reports no signal or lock lost, never success.
   * - Loss of light after training
     - ``LOCKED`` and ``SIGNAL`` fall with no re-seed of the checker and the status stays done. ``LOSS_OF_LOCK``
       and ``LOSS_OF_SIGNAL`` are set, stay through a write of 0 and through the light's return, and clear when
       written with 1.
   * - Loss of light as step 1b begins, and as step 5 begins
     - Training reports no signal in that step.
