Registers
=========

The logic's registers sit on an APB3 port clocked by clk500, with byte addresses and 32-bit registers. ``PREADY``
is always high, so every transfer takes its setup and access cycles and no more. ``PSLVERR`` flags an address that
maps to no register, a write to a read-only register, and every write while training or the margin scan runs. A
write while busy changes nothing and sets the ``WRITE_REFUSED`` flag, which stays until you clear it. Reserved bits
read as zero. Signed codes are two's complement.

You train the lane by writing 1 to ``COMMAND.START`` and polling ``STATUS`` until ``TRAINING_BUSY`` falls. The codes
that training finds drive the lane unless you set a code's override bit, in which case the value in ``SET_A`` or
``SET_B`` drives it instead. An override set during training pins that code, so the step that searches it
measures at the pinned value. The delay code walks to an overridden value one step per clk500 cycle like any
other.

Register map
------------

.. list-table::
   :header-rows: 1
   :widths: 10 18 10 62

   * - Address
     - Name
     - Access
     - Contents
   * - 0x00
     - COMMAND
     - write
     - Commands, each a one-cycle pulse: bit 0 ``START`` (training), bit 1 ``SCAN`` (margin scan), bit 2 ``RESEED``
       (seed the checker again), bit 3 ``CLEAR`` (clear the error and word counters). Reads as zero.
   * - 0x04
     - CHECKER
     - read, write
     - Bit 0 ``PRBS15`` (0 for PRBS7), bit 1 ``INVERT`` (the pattern arrives inverted). Training needs PRBS7 at
       the input and this bit at 0; set it after training to check PRBS15.
   * - 0x08
     - STATUS
     - read, write 1 to clear bits 18:16
     - Bits 3:0 ``STATUS`` (training status), bits 7:4 ``STEP`` (the step it names, step 1b reads 8), bit 8
       ``TRAINING_BUSY``, bits 10:9 ``SCAN_STATUS`` (0 idle, 1 busy, 2 done, 3 timed out), bit 11 ``LOCKED``
       (the checker is locked and its words match), bit 12 ``SIGNAL`` (the signal monitor's last window held
       signal), bit 16 ``WRITE_REFUSED``, bit 17 ``LOSS_OF_LOCK`` and bit 18 ``LOSS_OF_SIGNAL`` (sticky, see
       Lock and signal below).
   * - 0x0C
     - OVERRIDE
     - read, write
     - One bit a code: bit 0 mean DAC, bit 1 offset, bit 2 autozero, bit 3 trim E, bit 4 trim O, bit 5 CTLE,
       bit 6 delay.
   * - 0x10
     - SET_A
     - read, write
     - Override values: bits 8:0 mean DAC, bits 23:16 offset (signed), bit 24 autozero.
   * - 0x14
     - SET_B
     - read, write
     - Override values: bits 7:0 trim E (signed), bits 15:8 trim O (signed), bits 19:16 CTLE, bits 29:24 delay.
   * - 0x18
     - CODES_A
     - read
     - Codes on the lane, laid out as ``SET_A``.
   * - 0x1C
     - CODES_B
     - read
     - Codes on the lane, laid out as ``SET_B``. The delay field is the code that the line has reached.
   * - 0x20
     - ERRORS_EVEN
     - read
     - Errors of slicer E (even word bits) since ``CLEAR``, saturating at 2^32 - 1. A bit counts as an error while
       the checker waits for a seed, from reset or a re-seed until it locks.
   * - 0x24
     - ERRORS_ODD
     - read
     - Errors of slicer O (odd word bits), as ``ERRORS_EVEN``.
   * - 0x28
     - WORDS
     - read
     - 32-bit words received since ``CLEAR``, saturating.
   * - 0x2C
     - TRAIN_TIME
     - read
     - Bits 15:0, clk500 cycles of the last training, 2 ns each.
   * - 0x30
     - CTLE_INDEX
     - read, write
     - Bits 3:0, the CTLE code that ``CTLE_EDGES`` shows.
   * - 0x34
     - CTLE_EDGES
     - read
     - The last CTLE search at that code: bits 7:0 upper and bits 15:8 lower edge of the offset code (signed). A
       code that did not open reads two edges less than 4 apart.
   * - 0x38
     - SCAN_INDEX
     - read
     - Bits 5:0, the delay code of the entry that ``SCAN_EDGES`` and ``SCAN_ERRORS`` show (see Scan results below).
   * - 0x3C
     - SCAN_EDGES
     - read
     - The last scan at that delay code, trim codes (signed): bits 7:0 upper and bits 15:8 lower edge of slicer E,
       bits 23:16 upper and bits 31:24 lower edge of slicer O. A slicer with errors at its trained trim reads both
       edges at the trained trim.
   * - 0x40
     - SCAN_ERRORS
     - read
     - The last scan at that delay code, errors at the trained trims in one window of 2048 bits a slicer: bits 11:0
       slicer E, bits 27:16 slicer O. A read while neither training nor the scan runs moves the results on to the
       next delay code.
   * - 0x44
     - TIMEOUT
     - read, write
     - Bits 3:0 ``STEP``, the training step whose time-out to shorten (step 1b is 8), and bits 7:4 ``SHIFT``: that
       step times out after its time-out in the guide Training and checking, shifted right by ``SHIFT`` bits. The
       reset value, 0, leaves every step its full time-out, and so does any ``STEP`` outside 0 to 8.

Lock and signal
---------------

The checker counts itself locked once a fresh seed has predicted two words, and it then runs free on its own
prediction. ``LOCKED`` falls after 16 words in a row that each hold an error, with no new seed, and rises again
after 16 error-free words in a row, or when a new seed locks. A slip or a lost light errs in every word,
so ``LOCKED`` falls within 32 ns. Noise at an error ratio of 1e-3 errs in about 3 % of words, and 16 of them in a
row come about once in 10^24 words.

The signal monitor counts the ones of both slicers in windows of 128 words (4096 bits), back to back from reset,
whatever training or the scan does. A window with fewer than 256 or more than 3840 ones holds no signal, the
limits that training's lock step applies. ``SIGNAL`` gives the verdict of the last window.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Bit
     - Set when
   * - ``LOSS_OF_LOCK``
     - ``LOCKED`` falls on a burst of errored words while neither training nor the scan runs. A ``RESEED``
       command drops ``LOCKED`` without setting it.
   * - ``LOSS_OF_SIGNAL``
     - A window of the signal monitor holds no signal while neither training nor the scan runs.

Training and the scan move the codes past the eye on purpose, so their errors set neither bit. Each bit stays set
until you write 1 to it, and a write of 0 leaves it. A loss that comes in the same cycle as your write keeps its
bit set, so no event is lost. The monitor's first window ends about 260 ns after reset is released, and with no
light it sets ``LOSS_OF_SIGNAL`` before training starts, so write ``0x60000`` to ``STATUS`` once training is
done.

Scan results
------------

The margin scan keeps one entry a delay code in a ring of 64 entries, which you read in order instead of by
address. ``SCAN_EDGES`` and ``SCAN_ERRORS`` show one entry and ``SCAN_INDEX`` gives its delay code. Each read of
``SCAN_ERRORS`` moves the ring on by one once the read's data is taken, so you read ``SCAN_EDGES`` first and
``SCAN_ERRORS`` last for each code. When a scan ends the ring shows delay code 0, so 64 pairs of reads give codes
0 to 63 in order and a 65th pair gives code 0 again. Reading ``SCAN_INDEX`` or ``SCAN_EDGES`` moves nothing, and
neither does any read while training or the scan runs. ``SCAN_INDEX`` is read only, and a write to it flags
``PSLVERR``.

A scan starts its ring empty. A code that the last scan has not reached, after reset or after a scan that timed
out, reads zero in both registers, and ``SCAN_INDEX`` still counts it as you read past it. After a time-out the ring
shows the first code that the scan did not finish.

Reset values
------------

Every register resets to zero. Until training runs, the lane gets mean DAC code 256, offset 0, autozero low, both
trims 0, CTLE code 8 and delay code 0.

Shortened time-outs
-------------------

A step only times out if a window stalls, which a working lane never does. To see a step's time-out on a live lane,
write its number and a shift to ``TIMEOUT`` before you start training, for example ``0x45`` to end step 5 after a
sixteenth of its time-out (2036 cycles), and write 0 again afterwards. The steps before it run as usual, and the
status reads time-out in step 5. A shift of 15 ends the step in its first cycles.
