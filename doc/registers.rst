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
     - Bit 0 ``PRBS15`` (0 for PRBS7), bit 1 ``INVERT`` (the pattern arrives inverted).
   * - 0x08
     - STATUS
     - read, write 1 to clear bit 16
     - Bits 3:0 ``STATUS`` (training status), bits 7:4 ``STEP`` (the step it names, step 1b reads 8), bit 8
       ``TRAINING_BUSY``, bits 10:9 ``SCAN_STATUS`` (0 idle, 1 busy, 2 done, 3 timed out), bit 11 ``LOCKED``
       (the checker is locked), bit 16 ``WRITE_REFUSED``.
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
       the checker is not locked.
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
     - read, write
     - Bits 5:0, the delay code that ``SCAN_EDGES`` and ``SCAN_ERRORS`` show.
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
       slicer E, bits 27:16 slicer O.
   * - 0x44
     - TIMEOUT
     - read, write
     - Bits 3:0 ``STEP``, the training step whose time-out to shorten (step 1b is 8), and bits 7:4 ``SHIFT``: that
       step times out after its time-out in the guide Training and checking, shifted right by ``SHIFT`` bits. The
       reset value, 0, leaves every step its full time-out, and so does any ``STEP`` outside 0 to 8.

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
