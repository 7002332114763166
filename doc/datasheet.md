# Kauri receiver slice

This datasheet is written by `doc/datasheet.py` (`make datasheet`) from the sign-off run in `/tmp/kauri-ci/build/signoff/kauri`, made at commit 5d19e19, every input file as committed. Its `report.json` was written on 2026-12-22 at 21:32 UTC by signoff 1.6c, and the run's verdict is SIGNOFF OPEN. Ports, registers, the training sequence, the wire-load margins, the design review and the open items are taken from the project's own sources and guides as they stood when the datasheet was written on 2026-12-22.

## The IP

Kauri is a 16 Gb/s NRZ receiver slice for the electrical side of a short-reach 850 nm optical module, designed pre-layout on ASAP7 low-threshold FinFETs at 0.7 V ±5 % and 0 to 85 °C. Detector photocurrent enters at the pad; a transimpedance amplifier, a three-stage CTLE with staggered zeros and a two-stage limiting amplifier drive two StrongARM slicers at half rate, and two TSPC 1:8 trees deliver a 16-bit word at 1 GHz to the logic, which builds the 32-bit word at 500 MHz, checks PRBS7 and PRBS15, trains the codes on PRBS7 (training fails on PRBS15) and scans the eye. The trained codes hold at the temperature and supply at which training ran, so train again after either moves. An 8-bit offset DAC at the LA's input, set while an autozero switch shorts CTLE2's inputs, cancels the offsets of every stage after CTLE1 at the CTLE code in use, so the mean DAC at the pad carries only the mean photocurrent and the TIA's own offset.

## Block diagram

```
 detector model          pad
 I(t) -> RC ladder ---> [TIA half A]--+                                       +-> slicer E (CK) -> SR -> retime (CKB) -> 1:8 tree E -+
        480 fF 150 fF                 +-> CTLE1 -> CTLE2 -> CTLE3 -> LA1 -> LA2 +                                                      +-> d16[15:0] at 1 GHz
 replica 630 fF ------> [TIA half B]--+      ^ one code c[3:0]                  +-> slicer O (CKB) -> SR ------------------> 1:8 tree O -+
        mean DAC (9 bits) -^                                                          ^ trim E, trim O (8 bits each)
 clock 8 GHz, 50 ohm each side -> clock buffer -> switched-load delay line dly1..dly63 -> CK, CKB -> slicers, retime, dividers
 dividers from CK: 4 GHz, 2 GHz, 1 GHz (clk1g) and 500 MHz (clk500); bias from one 20 uA reference
```

## Ports

### Analog lane

The lane is one subcircuit, `rx_lane`. Its codes come from the logic's outputs named beside them.

| port | direction | what it carries |
|---|---|---|
| `vdd` | supply | supply |
| `vss` | supply | ground |
| `pad` | input | photocurrent from the detector |
| `clkinp` | input | half-rate clock, true side, through the bench's source impedance |
| `clkinn` | input | half-rate clock, complement side |
| `iref` | input | bias reference current |
| `rst` | input | reset of the clock dividers |
| `c[3:0]` | input | CTLE code, one code for all three stages (logic `ctle_o`) |
| `code[8:0]` | input | mean DAC code (logic `meandac_o`) |
| `trime[7:0]` | input | trim of slicer E, signed (logic `trim_even_o`) |
| `trimo[7:0]` | input | trim of slicer O, signed (logic `trim_odd_o`) |
| `offset[7:0]` | input | offset DAC code at the LA's input, signed (logic `offset_o`) |
| `autozero` | input | autozero switch across CTLE2's inputs (logic `autozero_o`) |
| `dly[63:1]` | input | delay line, thermometer code, line k high when k is at most the code (logic `delay_lines_o`) |
| `d[15:0]` | output | received word at clk1g, d0 the oldest bit of slicer E (logic `d16_i`) |
| `clk1g` | output | clock of the received word (logic `clk1g_i`) |
| `clk500` | output | clock of the logic (logic `clk500_i`) |

### Logic

The logic's top is `rx_logic`, clocked by the lane's divided clocks.

| port | direction | bits | what it carries |
|---|---|---|---|
| `clk1g_i` | input | 1 | clock of the received word, from the lane |
| `clk500_i` | input | 1 | clock of the logic and its APB3 port, from the lane |
| `rst_ni` | input | 1 | reset, asynchronous, active low |
| `d16_i` | input | 16 | received word from the lane's two 1:8 trees |
| `psel_i` | input | 1 | APB3 select |
| `penable_i` | input | 1 | APB3 enable |
| `pwrite_i` | input | 1 | APB3 write |
| `paddr_i` | input | 8 | APB3 byte address |
| `pwdata_i` | input | 32 | APB3 write data |
| `prdata_o` | output | 32 | APB3 read data |
| `pready_o` | output | 1 | APB3 ready, always high |
| `pslverr_o` | output | 1 | APB3 error: no register, a read-only register, or a write while training or the scan runs |
| `word_o` | output | 32 | received word at clk500 |
| `busy_o` | output | 1 | training or the margin scan runs |
| `meandac_o` | output | 9 | mean DAC code, to the lane |
| `offset_o` | output | 8 | offset DAC code, signed, to the lane |
| `autozero_o` | output | 1 | autozero switch, to the lane |
| `trim_even_o` | output | 8 | trim of slicer E, signed, to the lane |
| `trim_odd_o` | output | 8 | trim of slicer O, signed, to the lane |
| `ctle_o` | output | 4 | CTLE code, to the lane |
| `delay_lines_o` | output | 63 | delay line's thermometer code, to the lane |

## Registers

The logic's registers sit on an APB3 port clocked by clk500, with byte addresses and 32-bit registers. `PREADY` is always high, so every transfer takes its setup and access cycles and no more. `PSLVERR` flags an address that maps to no register, a write to a read-only register, and every write while training or the margin scan runs. A write while busy changes nothing and sets the `WRITE_REFUSED` flag, which stays until you clear it. Reserved bits read as zero. Signed codes are two's complement.

You train the lane by writing 1 to `COMMAND.START` and polling `STATUS` until `TRAINING_BUSY` falls. The codes that training finds drive the lane unless you set a code's override bit, in which case the value in `SET_A` or `SET_B` drives it instead. An override set during training pins that code, so the step that searches it measures at the pinned value. The delay code walks to an overridden value one step per clk500 cycle like any other.

### Register map

| Address | Name | Access | Contents |
|---|---|---|---|
| 0x00 | COMMAND | write | Commands, each a one-cycle pulse: bit 0 `START` (training), bit 1 `SCAN` (margin scan), bit 2 `RESEED` (seed the checker again), bit 3 `CLEAR` (clear the error and word counters). Reads as zero. |
| 0x04 | CHECKER | read, write | Bit 0 `PRBS15` (0 for PRBS7), bit 1 `INVERT` (the pattern arrives inverted). Training needs PRBS7 at the input and this bit at 0; set it after training to check PRBS15. |
| 0x08 | STATUS | read, write 1 to clear bits 18:16 | Bits 3:0 `STATUS` (training status), bits 7:4 `STEP` (the step it names, step 1b reads 8), bit 8 `TRAINING_BUSY`, bits 10:9 `SCAN_STATUS` (0 idle, 1 busy, 2 done, 3 timed out), bit 11 `LOCKED` (the checker is locked and its words match), bit 12 `SIGNAL` (the signal monitor's last window held signal), bit 16 `WRITE_REFUSED`, bit 17 `LOSS_OF_LOCK` and bit 18 `LOSS_OF_SIGNAL` (sticky, see Lock and signal below). |
| 0x0C | OVERRIDE | read, write | One bit a code: bit 0 mean DAC, bit 1 offset, bit 2 autozero, bit 3 trim E, bit 4 trim O, bit 5 CTLE, bit 6 delay. |
| 0x10 | SET_A | read, write | Override values: bits 8:0 mean DAC, bits 23:16 offset (signed), bit 24 autozero. |
| 0x14 | SET_B | read, write | Override values: bits 7:0 trim E (signed), bits 15:8 trim O (signed), bits 19:16 CTLE, bits 29:24 delay. |
| 0x18 | CODES_A | read | Codes on the lane, laid out as `SET_A`. |
| 0x1C | CODES_B | read | Codes on the lane, laid out as `SET_B`. The delay field is the code that the line has reached. |
| 0x20 | ERRORS_EVEN | read | Errors of slicer E (even word bits) since `CLEAR`, saturating at 2^32 - 1. A bit counts as an error while the checker waits for a seed, from reset or a re-seed until it locks. |
| 0x24 | ERRORS_ODD | read | Errors of slicer O (odd word bits), as `ERRORS_EVEN`. |
| 0x28 | WORDS | read | 32-bit words received since `CLEAR`, saturating. |
| 0x2C | TRAIN_TIME | read | Bits 15:0, clk500 cycles of the last training, 2 ns each. |
| 0x30 | CTLE_INDEX | read, write | Bits 3:0, the CTLE code that `CTLE_EDGES` shows. |
| 0x34 | CTLE_EDGES | read | The last CTLE search at that code: bits 7:0 upper and bits 15:8 lower edge of the offset code (signed). A code that did not open reads two edges less than 4 apart. |
| 0x38 | SCAN_INDEX | read | Bits 5:0, the delay code of the entry that `SCAN_EDGES` and `SCAN_ERRORS` show (see Scan results below). |
| 0x3C | SCAN_EDGES | read | The last scan at that delay code, trim codes (signed): bits 7:0 upper and bits 15:8 lower edge of slicer E, bits 23:16 upper and bits 31:24 lower edge of slicer O. A slicer with errors at its trained trim reads both edges at the trained trim. |
| 0x40 | SCAN_ERRORS | read | The last scan at that delay code, errors at the trained trims in one window of 2048 bits a slicer: bits 11:0 slicer E, bits 27:16 slicer O. A read while neither training nor the scan runs moves the results on to the next delay code. |
| 0x44 | TIMEOUT | read, write | Bits 3:0 `STEP`, the training step whose time-out to shorten (step 1b is 8), and bits 7:4 `SHIFT`: that step times out after its time-out in the guide Training and checking, shifted right by `SHIFT` bits. The reset value, 0, leaves every step its full time-out, and so does any `STEP` outside 0 to 8. |

### Lock and signal

The checker counts itself locked once a fresh seed has predicted two words, and it then runs free on its own prediction. `LOCKED` falls after 16 words in a row that each hold an error, with no new seed, and rises again after 16 error-free words in a row, or when a new seed locks. A slip or a lost light errs in every word, so `LOCKED` falls within 32 ns. Noise at an error ratio of 1e-3 errs in about 3 % of words, and 16 of them in a row come about once in 10^24 words.

The signal monitor counts the ones of both slicers in windows of 128 words (4096 bits), back to back from reset, whatever training or the scan does. A window with fewer than 256 or more than 3840 ones holds no signal, the limits that training's lock step applies. `SIGNAL` gives the verdict of the last window.

| Bit | Set when |
|---|---|
| `LOSS_OF_LOCK` | `LOCKED` falls on a burst of errored words while neither training nor the scan runs. A `RESEED` command drops `LOCKED` without setting it. |
| `LOSS_OF_SIGNAL` | A window of the signal monitor holds no signal while neither training nor the scan runs. |

Training and the scan move the codes past the eye on purpose, so their errors set neither bit. Each bit stays set until you write 1 to it, and a write of 0 leaves it. A loss that comes in the same cycle as your write keeps its bit set, so no event is lost. The monitor's first window ends about 260 ns after reset is released, and with no light it sets `LOSS_OF_SIGNAL` before training starts, so write `0x60000` to `STATUS` once training is done.

### Scan results

The margin scan keeps one entry a delay code in a ring of 64 entries, which you read in order instead of by address. `SCAN_EDGES` and `SCAN_ERRORS` show one entry and `SCAN_INDEX` gives its delay code. Each read of `SCAN_ERRORS` moves the ring on by one once the read's data is taken, so you read `SCAN_EDGES` first and `SCAN_ERRORS` last for each code. When a scan ends the ring shows delay code 0, so 64 pairs of reads give codes 0 to 63 in order and a 65th pair gives code 0 again. Reading `SCAN_INDEX` or `SCAN_EDGES` moves nothing, and neither does any read while training or the scan runs. `SCAN_INDEX` is read only, and a write to it flags `PSLVERR`.

A scan starts its ring empty. A code that the last scan has not reached, after reset or after a scan that timed out, reads zero in both registers, and `SCAN_INDEX` still counts it as you read past it. After a time-out the ring shows the first code that the scan did not finish.

### Reset values

Every register resets to zero. Until training runs, the lane gets mean DAC code 256, offset 0, autozero low, both trims 0, CTLE code 8 and delay code 0.

### Shortened time-outs

A step only times out if a window stalls, which a working lane never does. To see a step's time-out on a live lane, write its number and a shift to `TIMEOUT` before you start training, for example `0x45` to end step 5 after a sixteenth of its time-out (2036 cycles), and write 0 again afterwards. The steps before it run as usual, and the status reads time-out in step 5. A shift of 15 ends the step in its first cycles.

## Training

The logic trains the lane by itself. You start it with the `START` bit of the command register, and it sets the offset DAC, the mean DAC, both slicer trims, the CTLE code and the delay code in turn, each from error and ones counts of the received PRBS, and ends with a status that names the step where it stopped. Every step has a time-out, the whole training ends within 100 us, and no failure leaves it hanging. The modules are `prbs_chk` (checker), `win_count` (counting windows), `signal_monitor` (free-running ones windows), `offset_cal` (steps 0, 1, 1b, 3, 4 and 6), `ctle_search` (step 5), `delay_search` (the delay centring of steps 2 and 7), `delay_ctl` (the delay line's thermometer code), `scan_seq` (margin scan), `rx_ctrl` (the sequence), `rx_regs` (registers) and `rst_sync` (the reset synchroniser of each clock domain), under `rx_logic`. The register map is in the guide Registers.

### Sequence

Step 1b reports as step 8 in the status register.

| Step | What the logic does | Ends with |
|---|---|---|
| 0 | Raises autozero at CTLE code 8, with both trims at 0, and sets the offset code by an 8-step binary search for half ones over both slicers. Lowers autozero. | offset at a rail, if every probe fell on one side |
| 1 | Sets the mean DAC by a 9-step binary search for half ones over both slicers. | no signal, if even code 1 gives no more than half ones; mean DAC at a rail, if code 511 still gives more |
| 1b | Sets both trims at once by 8-step searches, each for half ones among its own slicer's bits. | no signal, if the first probe holds too few or too many ones; trim at a rail |
| 2 | Tries CTLE codes 8, 12, 4, 15 and 0 at delay codes 0, 8 and on to 56, walking the delay up for one code and down for the next, each attempt with a fresh seed. The first attempt with at most 16 errors in each slicer locks. The delay is then centred between its left and right edges, found by binary search to 1 code, with the rule for code 0 below, and the centre is checked. | no open eye at any code, or no signal if a whole window then holds fewer than 256 or more than 3840 ones |
| 3 | Finds the upper and lower error edges of the mean DAC within 128 codes of its value, by binary search to 2 codes, and sets it to their midpoint. An edge that lies beyond the search's reach leaves the last error-free code of the reach in its place, so an eye wider than the reach is centred between the edge found and that code. | mean DAC at a rail, if an edge search runs to the mean DAC's code 0 or 511 with no error |
| 4 | Finds each trim's upper and lower edges from its own slicer's errors, both slicers at once, and sets each trim to its midpoint. | trim at a rail |
| 5 | At each of the 16 CTLE codes, first checks the start point in a window of its own, then finds the upper and lower edges of the offset code by binary search to 1 code, from errors of both slicers, within 32 codes of the start, which takes 5 steps each side. A code whose start point reads errors counts as closed. The walk starts at the locked code, goes up to 15, then down from the code below it to 0, and each code starts at its open neighbour's midpoint. The 2 codes with the widest openings (the first visited ahead, if two tie) are the finalists. At each, the search steps inward from each edge, one offset code a window, to the first window with no error, at most 2 probes a side. The finalist with the widest opening extrapolated to an error ratio of 1e-12 is kept (the wider one, if they tie), and the offset is set to that code's own midpoint. | no open eye at any code, if no code opens by 4 codes or more; offset at a rail, if the kept code's edge lies at the end of its search, 31 codes from its start or at the end of the offset code |
| 6 | Sets both trims to the midpoints of their edges at the kept code, as in step 4. | trim at a rail |
| 7 | Centres the delay again, as in step 2. | done |

### Statuses

| Code | Status |
|---|---|
| 0 | idle, never trained |
| 1 | busy |
| 2 | done |
| 3 | no signal |
| 4 | mean DAC at a rail |
| 5 | offset at a rail |
| 6 | trim at a rail |
| 7 | no open eye at any code |
| 8 | lock lost in the step that the step field names |
| 9 | time-out of the step that the step field names |
| 10 | time-out of the whole training at 100 us |

A write to any register while training or the scan runs is refused with `PSLVERR` and sets the write-refused flag of the status register. It does not change the training's status.

### Margin scan

The `SCAN` bit of the command register starts the margin scan, which you run after training. At each delay code from 0 to 63 it seeds the checker afresh at the trained trims and counts each slicer's errors in one window (the bathtub at zero offset), then finds each slicer's upper and lower trim edges by binary search to 2 codes, as in step 4. A slicer with errors at the trained trim reads both edges at the trained trim. The edges over delay code give the eye's contour. The scan then walks back to the trained delay code and seeds the checker there. It takes at most 833 windows and about 244 us, and it times out at 151840 cycles. The scan keeps each delay code's edges and errors in a ring of 64 entries that it fills in the order it visits the codes, so that no read multiplexer sits across the results. Once the scan is done you read `SCAN_EDGES` and then `SCAN_ERRORS` 64 times, and each read of `SCAN_ERRORS` moves the ring on to the next code, from code 0 to code 63. `SCAN_INDEX` gives the code of the entry shown, as the guide Registers, section Scan results, describes.

## Results

Each row below is judged by the sign-off run named at the top, at every corner that it holds at. The source names where its figures come from: the schematic (transistor benches in ngspice), the model (the lane model fitted to the schematic's block benches at the same corner, with the logic trained on it), the logic (its cocotb bench in Icarus) or the layout of the logic (its OpenROAD flow). A blank cell is a corner the row does not hold at, and a dash a figure that the run did not give. A figure from the model that gives an error rate is an estimate, with the noise and jitter that its row names.

| row | what it holds | limit | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | status | source |
|---|---|---|---|---|---|---|---|---|---|---|
| detector_loss_8g | short-circuit response of the detector model below its DC value at 8 GHz | ≥ 16 and ≤ 16.5 | dB | 16.27 | 16.27 | 16.27 | 16.27 | 16.27 | met | schematic (`detector`) |
| detector_slope | mean roll-off of the detector model from 0.8 to 8 GHz | ≥ 5 and ≤ 10 | dB/decade | 7.52 | 7.52 | 7.52 | 7.52 | 7.52 | met | schematic (`detector`) |
| detector_pulse_vs_fft | transient single-bit pulse of the detector model against the inverse FFT of its AC response, worst sample as a share of the peak | ≤ 5 | % | 0.013 | 0.013 | 0.013 | 0.013 | 0.013 | met | schematic (`detector`) |
| prbs7_errors | errors in 127 bits of PRBS7 at 16 Gb/s, transistors | ≤ 0 | bits | 0 | 0 | 0 | 0 | 0 | met | schematic (`lane`) |
| prbs7_errors_typical | the first deliverable: the transistor lane error-free at the typical corner | ≤ 0 | bits | 0 |  |  |  |  | met | schematic (`lane`) |
| prbs7_bits | PRBS7 bits compared after the preamble | ≥ 127 | bits | 127 | 127 | 127 | 127 | 127 | met | schematic (`lane`) |
| eye_height | eye height at the slicer inputs, transistors | ≥ 50 | mVppd |  | 308.5 | 311.6 |  |  | met | schematic (`lane`) |
| eye_width | eye width at the slicer inputs, transistors | ≥ 0.5 | UI |  | 0.7309 | 0.798 |  |  | met | schematic (`lane`) |
| latency | from the last bit of a word at the pad to that word registered at 500 MHz, transistors and logic | ≤ 6 | ns | 2.123 | 2.163 | 2.175 | 2.087 | 2.099 | met | schematic (`lane`) |
| energy | analog lane with clock buffers, logic excluded | ≤ 1.2 | pJ/bit | 0.328 |  |  |  |  | met | schematic (`lane`) |
| model_agreement | bit-by-bit model against the transistors on eye height at the same corner | ≤ 20 | % | 2.741 | 5.223 | 4.095 | 0.9928 | 12.56 | met | schematic (`lane`) |
| wireload_prbs7_errors |  | ≤ 0 | bits | 0 | 0 | 0 | 0 | 0 | met | schematic (`wireload`) |
| wireload_prbs7_bits |  | ≥ 127 | bits | 127 | 127 | 127 | 127 | 127 | met | schematic (`wireload`) |
| wireload_eye_height |  | ≥ 50 | mVppd |  | 306.6 | 311.4 |  |  | met | schematic (`wireload`) |
| wireload_eye_width |  | ≥ 0.5 | UI |  | 0.712 | 0.7966 |  |  | met | schematic (`wireload`) |
| wireload_latency |  | ≤ 6 | ns | 2.133 | 2.178 | 2.192 | 2.095 | 2.102 | met | schematic (`wireload`) |
| wireload_energy |  | ≤ 1.2 | pJ/bit | 0.3364 |  |  |  |  | met | schematic (`wireload`) |
| ctle_peaking_low | three-stage CTLE, gain at 8 GHz over gain at DC, at its lowest code, transistors | ≤ 3 | dB |  | 2.352 | 2.06 |  |  | met | schematic (`ctle`) |
| ctle_peaking_high | three-stage CTLE, gain at 8 GHz over gain at DC, at its highest code, transistors | ≥ 15 | dB |  | 22.9 | 20.8 |  |  | met | schematic (`ctle`) |
| meandac_full_scale | mean-current DAC at its highest code, into the TIA's dummy input at its operating point | ≥ 300 | uA | 541.2 | 513.9 | 527.6 | 564.6 | 579.8 | met | schematic (`meandac`) |
| offset_after_trim | worst slicer offset after trim over the mismatch seeds, transistors | ≤ 12 | mV | 2.5 | 2.5 | 2.5 | 2.5 | 2.5 | met | schematic (`offset`) |
| offset_before_trim | worst slicer offset before trim over the same seeds, reported | reported | mV | 42 | 42 | 42 | 42 | 42 | reported (stretch) | schematic (`offset`) |
| offset_seeds | mismatch seeds run, each device's threshold drawn with sigma 25 mV / sqrt(fins) | ≥ 32 | seeds | 32 | 32 | 32 | 32 | 32 | met | schematic (`offset`) |
| training_time | offset calibration and CTLE code search, RTL against the model at the corner's block figures | ≤ 100 | us | 57.49 | 52.66 | 50.37 | 48.54 | 37.27 | met | model (`model`) |
| ber_at_100uapp | estimated BER at 100 uApp with 1.5 uArms input noise white to 12 GHz and 1 ps rms clock jitter | ≥ 12 | -log10(BER) | 5.866 | 7.496 | 6.56 | 4.099 | 4.287 | reported (stretch) | model (`model`) |
| logic_failures |  | ≤ 0 | tests | 2 |  |  |  |  | open: 2 of 32 logic bench cases fail on the front end for margin, both listed misses: the kept CTLE code 14 lies 5 from the model's best at 1e-12, code 9, at phase 0 (as ctle_code_distance), and a mean photocurrent of 641 uA, past the mean DAC's 541 uA, ends "mean DAC at a rail" in step 3, not step 1, because step 1's coarse search crossed at mean DAC code 486. Both passed on the first front end with the first search, where the kept-code case did not exist; the lighter detector's case in tests/logic/test_logic_keep_lock_fault.py keeps code 6 against the best 4 and is marked as an expected failure | logic (`logic`) |
| logic_tests |  | ≥ 10 | tests | 32 |  |  |  |  | met | logic (`logic`) |
| logic_reset_unknowns | outputs left unknown after reset, in Icarus | ≤ 0 | outputs | 0 |  |  |  |  | met | logic (`logic`) |
| flow_setup_slack |  | ≥ 0 | ns | 0.2485 |  |  |  |  | met | layout of the logic (`flow`) |
| flow_hold_slack |  | ≥ 0 | ns | 0.01658 |  |  |  |  | met | layout of the logic (`flow`) |
| flow_drc | violations left after routing, and errors of the flow's DRC deck | ≤ 0 | violations | – |  |  |  |  | open: the flow bench does not run the platform's KLayout DRC deck, so drc_errors is not printed; the detailed router leaves 0 violations. The deck did not finish on this block: it stayed in rule ACTIVE.W.2 until the out-of-memory killer stopped it at 15.8 GB after 36.8 CPU-minutes (flat), and stalled in the same rule in KLayout's hierarchical and tiled modes. It flags 41 errors on the platform's own gcd example, in stock cells, cell abutments and the power grid's vias (guide Logic flow, section Limits; failure notes, Logic flow) | layout of the logic (`flow`) |
| flow_derate | on-chip variation derate under which the slack rows are met, at the slow and fast corners | ≥ 5 | % | 5 |  |  |  |  | met | layout of the logic (`flow`) |
| flow_clk500_period |  | ≤ 2 | ns | 2 |  |  |  |  | met | layout of the logic (`flow`) |
| flow_clk1g_period |  | ≤ 1 | ns | 1 |  |  |  |  | met | layout of the logic (`flow`) |
| demux_setup_margin (own) | least setup margin at the retime and at every level of the 1:8 trees, slicers at 1 mV and 250 mV (review R4) | ≥ 15 | ps | 33.12 |  |  |  |  | met | schematic (`demux`) |
| demux_hold_margin (own) | least hold margin at the retime and at every level of the 1:8 trees, slicers at 1 mV and 250 mV (review R4) | ≥ 15 | ps | 38.93 |  |  |  |  | met | schematic (`demux`) |
| delay_range (own) | delay line range from code 0 to code 63, 1.5 UI | ≥ 94 | ps | 119.4 | 121.1 | 140.5 | 112.6 | 128.3 | met | schematic (`clock`) |
| delay_step (own) | largest step of the delay line | ≤ 5 | ps | 1.933 | 1.966 | 2.303 | 1.825 | 2.079 | met | schematic (`clock`) |
| delay_monotonic (own) | least step of the delay line | ≥ 0.1 | ps | 1.827 | 1.863 | 2.152 | 1.722 | 1.95 | met | schematic (`clock`) |
| delay_walk_slips (own) | divider slips while the delay code walks 31 to 32 and back, one thermometer line a step | ≤ 0 | slips | 0 | 0 | 0 | 0 | 0 | met | schematic (`delaystep`) |
| tia_ctle1_headroom (own) | least Vds - Vdsat of every TIA device and CTLE1's pair from 0 to 400 uA of photocurrent (review R10) | ≥ 0 | mV | 50.87 | 14.73 | 18.87 | 42.45 | 40.09 | met | schematic (`headroom`) |
| meandac_range (own) | mean DAC covers 300 uA of mean plus 4 sigma of chain offset (review R8) | ≥ 450 | uA | 541.2 | 513.9 | 527.6 | 564.6 | 579.8 | met | schematic (`meandac`) |
| meandac_lsb (own) | largest step of the mean DAC | ≤ 1.5 | uA | 1.077 | 1.024 | 1.056 | 1.123 | 1.157 | met | schematic (`meandac`) |
| meandac_monotonic (own) | least step of the mean DAC over all 512 codes | ≥ 0.01 | uA | 1.033 | 0.9646 | 0.9835 | 1.081 | 1.102 | met | schematic (`meandac`) |
| slicer_trim_step (own) | largest step of the slicer's offset trim (review R9) | ≤ 2.5 | mV | 1.964 | 1.743 | 1.728 | 2.246 | 2.181 | met | schematic (`slicer`) |
| slicer_trim_range (own) | least trim range of either sign less half the LA's swing and 4 sigma of the slicer's offset (review R9) | ≥ 0 | mV | 48.97 | 20.97 | 22.25 | 77.91 | 74.69 | met | schematic (`slicer`) |
| slicer_resolution (own) | clock edge to a valid output for a 1 mV input after the opposite decision | ≤ 45 | ps | 25.3 | 33.82 | 32.99 | 19.42 | 21.45 | met | schematic (`slicer`) |
| lane_sampling_offset (own) | effective sampling instant (clock crossing plus the slicer's aperture) less the eye's centre, the worse of E and O, at the trained codes (review R3) | ≥ -0.1 and ≤ 0.1 | UI | -0.04312 | -0.01335 | -0.02706 | -0.04463 | -0.008706 | met | schematic (`lane`) |
| lane_eye_centre (own) | eye's vertical centre less zero as a share of the eye height, at the trained codes (review R2) | ≥ -10 and ≤ 10 | % | 0.5057 | 0.577 | 0.4383 | 0.01214 | -2.873 | met | schematic (`lane`) |
| model_agreement_la_input (own) | bit-by-bit model against the transistors on eye height at the LA's input (CTLE3's output), same codes, bits and measure (review N6) | ≥ -20 and ≤ 20 | % | 1.063 | 2.911 | 1.567 | 0.2105 | 0.5321 | met | schematic (`lane`) |
| ber_at_200uapp (own) | estimated BER at 200 uApp at the trained codes, with the whole chain's noise from the front end's .noise at the LA's input and 1 ps rms clock jitter (review N1) | ≥ 12 | -log10(BER) | 9.684 | 13.41 | 8.475 | 5.732 | 3.782 | open: the model's BER estimate at 200 uApp on the trained codes, with the whole chain's noise from its .noise and 1 ps rms jitter, misses 1e-12 at four corners: -log10 BER 9.7 at tt, 8.5 at ss_hot, 5.7 at ff_cold and 3.8 at ff_hot, and meets it at ss_cold with 13.4 (model bench, schematic blocks, CI of commit 4b49941); the swing that reaches 1e-12 is 230.1 uApp at tt, 183.4 at ss_cold and 257.7 at ss_hot, and more than 300 at ff, against 2.3 to 5.2 before the redesign. The fast corners lose it to noise above 12 GHz, which no band limit holds: the chain's band is 12 to 14 GHz there. Three attempts (failure notes, Front end for margin): the redesign (TIA Rf 450 ohm, CTLE at twice the width, half B filtered), a band-limit capacitor at CTLE3 (dropped: the pole moves 2.25 times with rfac x cfac), CTLE3 on the code with lower zeros in CTLE1 and CTLE2. The bound behind an ideal equaliser is Q 6.81 at ss_hot with both TIA halves' noise and Q 9.5 with half A's alone (bound analysis) | model (`model`) |
| ctle_code_distance (own) | codes between the trained CTLE code and the code whose statistical eye at the LA's input opens most at 1e-12 with the whole chain's noise and 1 ps rms jitter, each code at its own best phase (review N2, P5) | ≤ 1 | codes | 5 | 3 | 2 | 1 | 7 | open: the CTLE search keeps a code 5 from the model's best at 1e-12 at tt (14 against 9), 3 at ss_cold (14 against 11), 2 at ss_hot (13 against 11) and 7 at ff_hot (5 against 12); 1 at ff_cold (model bench, CI of commit 4b49941). The search's two finalists come from the 4e-3 contour, whose opening grows with the code while the noise grows too, so the best code at 1e-12 is not among them; zero-error probes at every code would pass the 100 us of training_time (training guide, Time) | model (`model`) |
| offset_coverage (own) | least margin over seeds 1 to 32, CTLE codes 0, 8 and 15 and both signs of the offset DAC's reach at the LA input over the offsets of CTLE1 to the LA there plus half the DC swing of a steady one and zero (review L2, L9, L10) | ≥ 0 | mV | 39.95 | 8.236 | 31.23 | 29.61 | 32.94 | met | schematic (`chainoffset`) |
| detector_training (own) | trainings on the model that did not end done, over the detector variants of tests/cases/detectors.json (5 and 10 dB per decade at 16.3 dB, and 8 dB at 8 GHz), 200 uApp | ≤ 0 | cases | 0 |  |  |  | 1 | open: at ff_hot the model's training on the slope_5db detector (5 dB per decade, 16.3 dB at 8 GHz) ends in "no open eye at any code" in step 5; slope_10db and the lighter detector end done there, and all three at tt (model bench). The fast corner's codes already sit near the top of the CTLE's range on the specification's detector, and the 5 dB per decade tail needs more low-frequency boost still; the CTLE's range was not widened in this work | model (`model`) |
| slicer_trim_range_low_passives (own, at cfac=0.8 rfac=0.8) | least trim range of either sign less half the LA's swing and 4 sigma of the slicer's offset, slow silicon with every resistor and capacitor 20 % low | ≥ 0 | mV |  | 11.25 | 13.91 |  |  | met | schematic (`slicer`) |
| slicer_trim_range_low_supply (own, at vdd=0.665) | least trim range of either sign less half the LA's swing and 4 sigma of the slicer's offset, fast and hot silicon at the low supply | ≥ 0 | mV |  |  |  |  | 18.1 | met | schematic (`slicer`) |
| la_gain_low_passives (own, at cfac=0.8 rfac=0.8) | LA gain from its input pins to the slicer inputs, slow silicon with every resistor and capacitor 20 % low | ≥ 20 | dB |  | 26.59 | 22.53 |  |  | met | schematic (`la`) |
| la_swing_low_passives (own, at cfac=0.8 rfac=0.8) | LA swing at the slicer inputs for about 30 mVppd at its input, slow silicon with every resistor and capacitor 20 % low | ≥ 250 and ≤ 400 | mVppd |  | 333.9 | 273.1 |  |  | met | schematic (`la`) |
| la_swing_high_passives (own, at cfac=1.2 rfac=1.2) | LA swing at the slicer inputs for about 30 mVppd at its input, fast and hot silicon with every resistor and capacitor 20 % high | ≥ 250 and ≤ 400 | mVppd |  |  |  |  | 340.1 | met | schematic (`la`) |
| flow_crossing_window (own) | setup window that the flow checks on rx_deser2's clk1g to clk500 crossing, less half clk1g's period and the divider's least delay from the demux bench, in magnitude (review N5, P5) | ≤ 50 | ps | 0 |  |  |  |  | met | layout of the logic (`flow`) |

The sign-off checks of the run:

| check | status | items passed |
|---|---|---|
| lock | n/a | 0 of 0 |
| logic | n/a | 0 of 0 |
| liberty | n/a | 0 of 0 |
| arcs | n/a | 0 of 0 |
| reference | n/a | 0 of 0 |
| spec | open | 53 of 58 |
| rebuilt | n/a | 0 of 0 |
| goals | n/a | 0 of 0 |
| faults | open | 3 of 4 |

## Margin scan

The logic's margin scan runs against the lane model, so its figures come from the model, not from the transistor lane.

No scan of the front end that ships is recorded here. `benches/scan.py` still draws its estimate with the TIA's noise alone, white to 12 GHz, while the lane model now draws the whole chain's noise, so the estimate would not be that of the model that the logic scans.

## Wire load

On ASAP7 nothing analog is drawn, so the lane's stand-in for layout is the same lane with every wire load doubled. No run of `make wireload` on the front end that ships is recorded here. The README's results table gives the `wireload_*` rows of the last sign-off run: the whole lane measured, fitted, trained and run at twice the wire load at every corner. `make wireload` writes the margins of the lane and its blocks here.

## Design review

The plan was reviewed before design work by reading only, against the specification and its locked limits. This table keeps each finding with its failing case, severity, fix and the test or run that covers it. A second reading of the plan added cases S1 to S5. Results name the run that made them; figures are from the schematic.

Severity: critical means the lane or a row fails as built; major means a row, range or budget fails in a case the product must handle; minor means a budget is wrong but no row fails.

| Id | Failing case | Severity | Fix | Test or run | Built, latest result |
|---|---|---|---|---|---|
| R1 | The detector loses 16 dB at 8 GHz and 6 to 11 dB by 0.8 GHz; zeros at 1, 3 and 8 GHz leave a tail of 0.6 to 1.5 of the main cursor. | critical | Zeros near 0.11, 1.2 and 5 GHz; at least 22 dB of peaking at code 15 at ss; TIA at least 8 GHz at ss; LA at least 20 dB. | `ctle` bench prints the code-15 response beside the detector's and their product; the lane's eye rows at ss_cold and ss_hot; the model bench prints the response from the pad to the LA at the trained code (`flatness_db`, within 3 dB from 0.1 to 8 GHz). | Built. At code 15 the CTLE peaks by 25.6 dB at ss_cold and 23.4 dB at ss_hot; the lane's eye on trained codes is 317.1 mV and 0.785 UI at ss_cold, 304.0 mV and 0.699 UI at ss_hot (CI); flatness 1.2 to 2.7 dB over the corners (CI). |
| R2 | A mean-DAC search for half ones ends on the eye's upper edge. | critical | Half ones only as a coarse step; after lock, the midpoint of the upper and lower error edges. | The lane prints the eye's centre less zero as a share of its height (row `lane_eye_centre`, within 10 %); the logic bench trains at four data phases and judges each slicer's threshold against the model's eye. | Built. On trained codes 1.2 % at tt, -0.3 % at ss_cold, -3.1 % at ss_hot, -1.8 % at ff_cold and -9.3 % at ff_hot (CI); the logic bench's cases pass (CI). |
| R3 | The sampling phase and training's starting codes are uncontrolled; a quarter-UI error misses the eye at ss. | critical | The model takes the clock path's delay per code; training acquires lock over CTLE and delay codes and centres the phase last. | The lane prints the effective sampling instant less the eye's centre (row `lane_sampling_offset`, within 0.1 UI); the logic bench trains at data phases of 0, 0.25, 0.5 and 0.75 UI. | Built. On trained codes -0.018 UI at tt, -0.031 at ss_cold, -0.034 at ss_hot, -0.021 at ff_cold and -0.025 at ff_hot (CI); all four phases train within 0.1 UI (CI). |
| R4 | Both trees sample one path as it changes; E/O pairs swap and the checker never locks. | critical | E retimed on CKB; each tree level clocked on the phase opposite its input's transitions; d16 captured on the clk1g edge opposite its launch. | `demux` bench: setup and hold margins at every boundary with 1 mV and 250 mV at the slicers, at least 15 ps; the lane compares the words with those sent. | Built. At tt, 28.5 ps of setup (at the retime) and 40.1 ps of hold; by hand at ss_cold 29.1 ps and 44.3 ps, at ss_hot 28.3 ps and 36.9 ps. |
| R5 | The d_cosim bridges' default 1 ns delays read as latency. | major | Every bridge and d_cosim delay at 1 ps, printed with the latency. | `tests/test_lane_cosim.py` runs a small d_cosim deck with one register and holds its output within 5 ps of the clock edge; the lane prints `register_delay_ps` and `latency_ns` (row `latency`). | Built. Latency 2.09 to 2.16 ns over the corners, the register's delay 2.5 to 4.5 ps (CI). |
| R6 | Spreading the detector ladder with rfac and cfac moves its loss out of 16.0 to 16.5 dB. | major | The ladder is the same at every corner; only the junction and pad capacitance scale with cfac. | `detector` bench at all five corners. | Built. 16.27 dB, 7.52 dB/decade and 0.013 % at all five corners, judged by `signoff run` (see L1). |
| R7 | A jump of the delay code shortens a CK half-period until the dividers slip. | major | The delay line takes a thermometer code, one load a line, and the logic steps one line per clk500 cycle. | `delaystep` bench walks 31 to 32 and back and jumps 0 to 63 and back with the divider running (row `delay_walk_slips`); the logic's `delay_ctl` test; the logic bench's case of a 2-bit word slip mid-training. | Built. No slip on the walk at any corner (CI); no slip on the jumps at tt, ss_cold and ff_hot (`signoff sim ... delaystep`); the slip case ends in lock lost or a retrained lane, never a silent success (`signoff sim ... logic`). |
| R8 | Offsets ahead of the slicers exceed the mean DAC and trim ranges. | major | 9-bit DAC over 0 to 450 uA at the pad; the later stages' offsets cancelled after CTLE1 (L2, L9); trims at the kept code. | `meandac` bench (rows `meandac_range`, `meandac_lsb`, `meandac_monotonic`); `chainoffset` bench (row `offset_coverage`); `offset` bench (rows `offset_after_trim`, `offset_seeds`). | Built. Full scale 516 to 580 uA; chain offsets as L2; 32 mismatched slicers sit 46 to 50 mV off before the logic's trim search and 1.5 to 2.5 mV after it (CI). |
| R9 | A 7-bit trim cannot hold both range and step over the spread. | major | Signed 8 bits, step at most 2.5 mV, range beyond half the LA's swing plus 4 sigma. | `slicer` bench at every corner (rows `slicer_trim_step`, `slicer_trim_range`). | Built. Largest step 1.73 to 2.21 mV; the least range margin is 17.2 mV, at ss_cold, after the trim gain was raised for the crossed corners (`signoff sim ... slicer`). |
| R10 | At 0.665 V the TIA output has no room between its cascode and CTLE1's pair. | major | No PMOS cascode; Rf 310 ohm; CTLE1 at Vgs at most 0.30 V. | `headroom` bench from 0 to 400 uA at every corner (row `tia_ctle1_headroom`). | Built. Least Vds - Vdsat 37 to 62 mV over the corners (`signoff sim ... headroom`). |
| R11 | The TIA cannot reach 1.2 uArms of input noise at its power. | minor | The noise is measured and reported; the stretch row keeps 1.5 uArms. | `tia` bench prints the noise to 12 GHz at every corner; the model bench prints the BER at 100 uApp with 1.5 uArms and with the measured noise. | Built. One half 1.52 to 2.39 uArms, the pair 2.28 to 3.43 uArms (`signoff sim ... tia`); the model's BER estimate at 100 uApp is 10^-3.5 to 10^-8.9 at 1.5 uArms and 10^-2.2 to 10^-3.6 at the measured noise, an estimate far from the 10^-12 stretch (CI). |
| R12 | CI time was never budgeted. | major | A CPU budget per bench; benches spread over the cores. | `doc/cpu_time.md` tables every bench's CPU minutes at each corner; the closing note of each change gives the wall time of CI. | Not met. The last CI took 34.8 minutes on 8 cores against the 30-minute aim, and 228.8 CPU-minutes against 200, so a 2-core machine needs about 115 minutes; the miss is in the pending list (see L7). |
| S1 | A binary delay code stepping from 31 to 32 switches loads all along the chain while an edge is in flight, so the edge arrives up to 31 steps early. | major | A thermometer code of 63 lines from registers, so each step switches exactly one load. | `delaystep` bench (row `delay_walk_slips`). | Built. No slip while the code walks 31 to 32 and back, at every corner (CI). |
| S2 | When delay code 0 lies inside the eye, the left edge cannot be reached and centring errs by up to 0.2 UI. | major | When the left search reaches code 0, walk into the next eye and centre in the wider reachable span. | Training at several data phases across one UI (logic bench). | Built. Phases 0, 0.25, 0.5 and 0.75 UI train within 0.1 UI of the eye's centre (CI). |
| S3 | Lock needs both slicers error-free before either is trimmed; opposite offsets leave no DAC code that works. | major | Trim each slicer coarsely from the ones density of its own bits between steps 1 and 2. | Training with opposite slicer offsets near the trim's specified coverage (logic bench). | Built. The case trains (CI). |
| S4 | CTLE codes are compared at the phase that first locked, where more group delay closes a code's eye. | major | Centre the delay straight after lock, and again after the CTLE code is chosen. | The chosen code's centred eye against the best at several data phases (logic bench). | Built. Every phase keeps a code within tolerance of the best (CI). |
| S5 | The checker seeds itself with zeros from a dead input and reports it error-free. | major | Reject an all-zero seed and stay unlocked with a failing status. | Loss of light before the last check and before a restart of the checker (logic bench); the checker's test. | Built. Both cases end in no signal or lock lost, never success (CI). |

### Review of the first lane

The first transistor lane was read as a design review, and the plan for the logic, the model and the rest was read again beside it. Findings L1 to L10 come from those readings.

| Id | Failing case | Severity | Fix | Test or run | Built, latest result |
|---|---|---|---|---|---|
| L1 | `signoff` refused the detector rows because their deck uses no supply, and asked for a reason in the row. | minor | The locked limits carry that reason; the `tool:` rows and the stand-in test are gone. | The three detector rows in `signoff run`. | Built. 16.27 dB, 7.52 dB/decade and 0.013 % at all five corners (CI). |
| L2 | The chain's offset was never measured, and the mean DAC at the pad cancels one sign only. | critical | An 8-bit offset DAC at the LA's input cancels the offsets after CTLE1, set at each CTLE code with an autozero switch across CTLE2's inputs; the mean DAC carries only the mean and the TIA's offset. | `chainoffset` bench, seeds 1 to 32 with `delvtrand` at 25 mV / sqrt(nfin), CTLE codes 0, 8 and 15, at every corner (row `offset_coverage`); the logic bench's chain offsets of 3 sigma of each sign at the LA's input. | Built. Least margin of the DAC's reach over seeds and codes 29.6 mV at tt, 25.7 at ss_cold, 39.7 at ss_hot, 17.5 at ff_cold and 26.6 at ff_hot (CI); both chain-offset cases train (CI). |
| L3 | The lane took 14 to 20 CPU-minutes a corner and the demux bench 17 at tt. | major | The lane's preamble starts at the mean photocurrent and holds 32 bits, the run stops one word after the last payload word, and the solver is KLU; the demux bench walks its timing probes in one run. | `make lane-step` compares a 1.25 ps step with 1 ps at every corner; `doc/cpu_time.md` tables every bench's CPU minutes. | Partly met. The 1.25 ps step moved the sampling offset by 2.2 % of its scale at ff_cold and ff_hot, so the lane runs at 1 ps (`make lane-step`). See L6 for the lane's time; the demux bench takes 5.5 CPU-minutes. |
| L4 | Each corner's delay and mean DAC codes were read off that corner's own lane run. | critical | The lane runs on the codes that the RTL found on the model in the same run; no code is set by hand. | The lane prints its trained codes and `train_time_us`; a training that fails leaves the lane no codes and fails it. | Built. Trained codes at every corner, for example CTLE 6, mean DAC 158 and delay 42 at tt (CI). |
| L5 | The TIA reaches 7.5 GHz at ss_hot with a 300 uA mean against 8 GHz, and has 1.78 to 2.39 uArms of noise against the 1.5 that the stretch row assumes. | minor | The model takes the measured responses and noise; the README shows both figures. | The model bench prints the BER at both noise figures and the TIA's measured noise. | Built. The bandwidth miss at 300 uA is listed in the pending list; the model's figures are as R11. |
| L6 | The lane cannot run in 6 CPU-minutes once training and the register are in it. | major | A budget of 8 CPU-minutes a corner with the block measurements and training; the payload ends on a word boundary; the model takes the clock path at a few codes. | `doc/cpu_time.md`. | Met. In the last CI the lane took 6.9 to 7.5 CPU-minutes a corner and the wireload lane 6.3 to 7.5, once every process ran on one BLAS thread; in the CI before, the wireload lane took 11.8 and 12.1 at ff_cold and ff_hot beside the offset and block benches. |
| L7 | The CI budget was summed without the benches that already run. | major | A table of every bench's CPU minutes at each corner, kept with each change; the whole at or under 200. | `doc/cpu_time.md`. | Not met. The last CI took 229.1 CPU-minutes in all, 68.0 of them in the logic's flow (`doc/cpu_time.md`); the miss and its attempts are in the pending list and the failure notes, and N8 follows it. |
| L8 | A misplaced CTLE zero moves no model row. | major | A training that ends in a failing status gives no training time, and the model bench fails. | `tests/test_training.py`: a failing status prints no training time, and the bench ends with its status. | Built. Every corner trains, in 38.1 to 48.3 us (CI). The planted fault, the mean DAC's bias mirror at a tenth of its fins, ends training with the mean DAC at a rail at every corner, and CI's faults check finds `training_time` missed. |
| L9 | A calibration at the pad cannot cancel the chain's offset inside the TIA's range. | critical | As L2: the later stages' offsets are cancelled after CTLE1, so no TIA half leaves 0 to 400 uA. | As L2; the `headroom` bench holds the TIA from 0 to 400 uA. | Built, as L2. |
| L10 | The CTLE search would compare codes with the offset centred for another code. | major | The model holds each stage's offset where it arises, and the CTLE search runs its edge search over the offset DAC at each code, so each code is compared at its own centre. | The logic bench's chain-offset cases judge the kept code's centred eye against the best code's. | Built. Both cases keep a code within tolerance of the best (CI). |

### Review of the trained lane

Three reviewers read the trained lane side by side: the analog path's margins, the logic at its limits, errors and mode changes, and the figures against their budgets, with a clean-clone CI run beside them. Findings N1 to N9 come from that reading. N4, N5, N7 and N8 are built with the flow and the datasheet; N1, N3, N6, N9 and the ranking of CTLE codes from N2 follow with the front end's margin, and the zero-error checks of N2 with the training to an error-free eye.

| Id | Failing case | Severity | Fix | Test or run | Built, latest result |
|---|---|---|---|---|---|
| N1 | At ff_hot, trained code 8 and 200 uApp, the whole chain's noise is 2.42 mV rms to 12 GHz at the LA's input against the 1.55 mV that the model takes from the TIA pair alone, and the error rate is about 1e-3. | critical | The model takes the whole chain's noise from a `.noise` of the front-end deck, and the front end is redesigned for margin. | Own row `ber_at_200uapp`, at least 12 at every corner, with the whole chain's noise and 1 ps rms jitter; the model bench prints each stage's share, `sensitivity_uapp`, `flatness_pp_db` and `ber_at_100uapp_chain`; `tests/test_model_noise.py`; `make bound` (`doc/bound.md`). | Built, row not met. The `.noise` runs at codes 0, 5, 10 and 15 in every fit (about 5 CPU-seconds) and matches the review's 2.42 mV at ff_hot, code 8, on the first front end. The front end for margin (`doc/front_end.md`) raises -log10 BER at 200 uApp from 2.3 to 5.2 to 9.7 at tt, 13.4 at ss_cold, 8.5 at ss_hot, 5.7 at ff_cold, 3.8 at ff_hot (CI); the fast corners lose it to noise above 12 GHz. Pending with three attempts. |
| N2 | From step 3 on a window counts as open with up to 8 errors a slicer in 2048 bits, so a lane near 4e-3 ends done. | critical | Codes ranked by their opening extrapolated to the target rate; checks, the no-eye verdict and a final dwell at zero errors. | Logic bench cases in which a lane at about 1e-4 ends in a failing status, at tt and ff_hot. | Ranking built: step 5 keeps the two widest codes at the 4e-3 contour, probes their zero-error edges and keeps the larger opening extrapolated to Q 7.03 (`doc/training.rst`), worst case 89.2 us. Own row `ctle_code_distance` not met: 5 at tt, 3 at ss_cold, 2 at ss_hot, 1 at ff_cold, 7 at ff_hot (CI), since the best code at 1e-12 is not among the finalists. The zero-error checks and the dwell follow with the release. |
| N3 | A logic that keeps the lock code 8 passes the logic bench at every corner. | major | As N2's test, with a planted fault that keeps the lock code. | The logic bench's training cases count the trained model lane's errors over 102,400 bits a slicer and fail on any; a case holds the kept code within one of the model's best at 1e-12; `tests/test_trained_lane.py` (a lane at about 1e-4 fails); `tests/logic/test_logic_keep_lock_fault.py` applies `logic_ctle_keeps_lock.patch` on a lighter detector whose best code lies 4 from the lock code. | Built. The patch is caught ("kept CTLE code 8 lies 4 codes from code 4"). Two cases fail and are listed (`logic_failures`): the kept code 3 from the best at tt, and a mean past the DAC ending its rail in step 3; the unpatched logic keeps code 6 on the lighter detector, an expected failure. |
| N4 | Light removed after training leaves STATUS done and LOCKED at 1; light lost in step 5 reads "no open eye", in step 1b "trim at a rail". | major | LOCKED falls, with no re-seed, after 16 errored words in a row; STATUS gains sticky loss-of-lock and loss-of-signal bits, cleared by writing 1; a free-running window of 128 words flags loss of signal when its ones fall outside the lock step's limits; a window at zero trims judges the light before every rail or no-eye verdict. | Logic bench cases "light lost after training", "light lost in step 5" and "light lost in step 1b", and the signal monitor's own cocotb tests (`tests/logic/test_logic_blocks.py`). | Built. The three cases pass, and the logic bench ran 28 cases with no failure (CI). |
| N5 | The flow would check the 1 GHz to 500 MHz crossing over 1.0 ns, with a hold check that does not exist; the stock frontend stops at the package; the reset enters both domains unsynchronised. | major | clk500 generated from clk1g's falling edges with the divider's delay from the demux bench as its source latency, `d16` input delays on clk1g from the trees' clock-to-output, synthesis through slang, and one reset synchroniser in each clock domain. | `flow` bench with the rows `flow_*` and own row `flow_crossing_window`; the planted fault `flow_clk500_default_edges.patch`; `tests/test_flow.py` times both constraint files on one crossing in OpenSTA. | Built. Worst setup slack 224 ps and hold slack 21 ps over the slow and fast corners under a 5 % derate, the crossing checked over 507.31 ps, 0 ps off the lane's, with 348 ps of slack, and no violation left after routing (CI). The planted fault moves the window by 500 ps and is caught. The platform's DRC deck is not run, so `flow_drc` stays pending. |
| N6 | The model's agreement is judged after the limiter, where a CTLE response from code 3 in place of code 8 moves the eye by 0.1 %. | major | The model starts as the lane does, and an own row compares the eye at the LA's input within 20 %. | Own row `model_agreement_la_input` on the eye at CTLE3's output, lane against model, same bits and measure, within 20 % at every corner. | Built. The compared model eyes start from the mean; `lane.model_la_input_error_pct` 1.06 % at tt, 2.91 % at ss_cold, 1.57 % at ss_hot, 0.21 % at ff_cold, 0.53 % at ff_hot (CI). CTLE code 3 in place of code 8 at ss_cold reads -59.4 % there against 5.3 % at the slicers; `tests/test_la_input_agreement.py`. |
| N7 | Slicer O's instant was taken from CK falling, but CKB, which clocks it, rises 0.8 to 1.2 ps earlier. | minor | The lane times slicer O from CKB's rising crossings and slicer E from CK's. | `tests/test_lane_measure.py`: a CKB that leads CK's falling edge moves O's instant, and a CKB that never crosses fails. | Built. `lane_sampling_offset` from -0.021 UI at tt to -0.038 UI at ss_hot against 0.1 (CI), from -0.018 and -0.034 when O was timed from CK falling. |
| N8 | CI's CPU time depends on the machine, and it passed its 200 CPU-minutes before the flow and two more faults. | major | Cut solver work, never a check or a corner; `doc/cpu_time.md` gives the lane's time alone beside CI's. | `/usr/bin/time` of `.ci/run` on a clean clone; `doc/cpu_time.md`. | Not met. CI took 229.1 CPU-minutes and 55.6 minutes on 8 cores, the flow 68.0 of them; without the flow and the two new faults it would have taken about 156, against 228.8 before. On two of this machine's cores CI took 119.8 minutes and 236.5 CPU-minutes. `make lane` alone took 7.8 CPU-minutes (`doc/cpu_time.md`). The miss and its attempts are in the pending list and the failure notes. |
| N9 | On detectors at the low end of the slope range, or lighter than the nominal one, training ends in "no open eye" or "mean DAC at a rail". | critical | The CTLE's range and the training cover 5 to 10 dB per decade and a lighter detector at every corner. | Training cases on the model on three detectors of `tests/cases/detectors.json` (5 and 10 dB per decade at 16.3 dB, and 8 dB at 8 GHz), in the logic bench at tt and the model bench at tt and ff_hot, own row `detector_training`; step 3 calls a rail only where its search ran to the DAC's own end. | Built. tt: 3 of 3 ended done; ff_hot: 2 of 3 ended done (CI). |

### Review of the plan for the margin and the release

One reviewer read the plan for the front end's margin and the release against the findings above. P1 to P5 come from that reading.

| Id | Failing case | Severity | Fix | Test or run | Built, latest result |
|---|---|---|---|---|---|
| P1 | With the whole chain's noise, ff_hot has Q about 2.5 at the LA's input, so the new noise alone, or zero-error training alone, ends training in a failing status there and takes `training_time` and the lane rows with it. | critical | The new noise lands in one change with the redesigned front end; the zero-error checks come after it. | `training_time` and the lane rows at every corner in CI. | Built. training_time 57.5 us, 52.7 us, 50.4 us, 48.5 us, 37.3 us and no lane error at any corner (CI). |
| P2 | A final dwell and zero-error searches at every code pass 100 us. | major | Zero-error edges by a probe or two inward from the 4e-3 edges at the few best codes. | `tests/logic/test_logic_time.py` against the worst-case sum of `doc/training.rst`. | Built for the ranking: two finalists, worst case 89.2 us. The dwell follows with the release. |
| P3 | The 200 uApp row may be out of reach with the first TIA. | major | A bound first: an ideal equaliser behind the measured TIA pair. | `make bound`, `doc/bound.md`, `tests/test_bound.py`. | Built. On the first front end the bound is Q 6.81 at ss_hot and 7.95 to 9.49 elsewhere; with half A's noise alone, Q 9.5, which the front end for margin takes by filtering half B. |
| P4 | CI passes 200 CPU-minutes with the flow and two more faults. | major | The chain's `.noise` at four codes with interpolation; the layout fault stops after the floorplan. | `/usr/bin/time` of `.ci/run`; `doc/cpu_time.md`. | Not met: CI took 286.9 CPU-minutes (16,789.8 s user and 362.5 s system) and 72.1 minutes on 8 cores at commit 4b49941; pending as ci_cpu_time. |
| P5 | Three planned tests could not fail: a crossing slack only printed, a keep-lock search at a corner whose best code is the lock code, an edge search one step short inside the CTLE tolerance. | major | An own row on the crossing's window; a lane whose best code lies 3 or more from the lock code; an own row on the kept code's distance from the best at every corner. | `flow_crossing_window`; `tests/logic/test_logic_keep_lock_fault.py`; `ctle_code_distance`. | Built. The layout fault moves the window by 500 ps; the keep-lock patch is caught on a lighter detector whose best code is 4; `ctle_code_distance` is pending. |

## Open items

These items stand open in the project's pending list, each with its reason; no release is cut while one stands.

### Rows whose figure is not measured

| item | reason |
|---|---|
| `kauri:spec:flow_drc` | the flow bench does not run the platform's KLayout DRC deck, so drc_errors is not printed; the detailed router leaves 0 violations. The deck did not finish on this block: it stayed in rule ACTIVE.W.2 until the out-of-memory killer stopped it at 15.8 GB after 36.8 CPU-minutes (flat), and stalled in the same rule in KLayout's hierarchical and tiled modes. It flags 41 errors on the platform's own gcd example, in stock cells, cell abutments and the power grid's vias (guide Logic flow, section Limits; failure notes, Logic flow) |

### Rows that miss their limit

| item | reason |
|---|---|
| `kauri:spec:ber_at_200uapp` | the model's BER estimate at 200 uApp on the trained codes, with the whole chain's noise from its .noise and 1 ps rms jitter, misses 1e-12 at four corners: -log10 BER 9.7 at tt, 8.5 at ss_hot, 5.7 at ff_cold and 3.8 at ff_hot, and meets it at ss_cold with 13.4 (model bench, schematic blocks, CI of commit 4b49941); the swing that reaches 1e-12 is 230.1 uApp at tt, 183.4 at ss_cold and 257.7 at ss_hot, and more than 300 at ff, against 2.3 to 5.2 before the redesign. The fast corners lose it to noise above 12 GHz, which no band limit holds: the chain's band is 12 to 14 GHz there. Three attempts (failure notes, Front end for margin): the redesign (TIA Rf 450 ohm, CTLE at twice the width, half B filtered), a band-limit capacitor at CTLE3 (dropped: the pole moves 2.25 times with rfac x cfac), CTLE3 on the code with lower zeros in CTLE1 and CTLE2. The bound behind an ideal equaliser is Q 6.81 at ss_hot with both TIA halves' noise and Q 9.5 with half A's alone (bound analysis) |
| `kauri:spec:ctle_code_distance` | the CTLE search keeps a code 5 from the model's best at 1e-12 at tt (14 against 9), 3 at ss_cold (14 against 11), 2 at ss_hot (13 against 11) and 7 at ff_hot (5 against 12); 1 at ff_cold (model bench, CI of commit 4b49941). The search's two finalists come from the 4e-3 contour, whose opening grows with the code while the noise grows too, so the best code at 1e-12 is not among them; zero-error probes at every code would pass the 100 us of training_time (training guide, Time) |
| `kauri:spec:detector_training` | at ff_hot the model's training on the slope_5db detector (5 dB per decade, 16.3 dB at 8 GHz) ends in "no open eye at any code" in step 5; slope_10db and the lighter detector end done there, and all three at tt (model bench). The fast corner's codes already sit near the top of the CTLE's range on the specification's detector, and the 5 dB per decade tail needs more low-frequency boost still; the CTLE's range was not widened in this work |
| `kauri:faults:logic_ctle_timeout` | the planted step 5 time-out fault cannot be judged while logic_failures fails without it (two listed cases); the time-out case itself still catches it |
| `kauri:spec:logic_failures` | 2 of 32 logic bench cases fail on the front end for margin, both listed misses: the kept CTLE code 14 lies 5 from the model's best at 1e-12, code 9, at phase 0 (as ctle_code_distance), and a mean photocurrent of 641 uA, past the mean DAC's 541 uA, ends "mean DAC at a rail" in step 3, not step 1, because step 1's coarse search crossed at mean DAC code 486. Both passed on the first front end with the first search, where the kept-code case did not exist; the lighter detector's case in tests/logic/test_logic_keep_lock_fault.py keeps code 6 against the best 4 and is marked as an expected failure |

### Parts of the specification not built yet

| item | reason |
|---|---|
| `bench_measure_tests` | the clock and delaystep benches measure in ngspice's control language; their measurements have no known-answer tests of their own yet, only their checks on the patterns they carry |
| `behavioural_lane` | the behavioural reference lane (tests/test_behavioural_lane.py, marked as an expected failure) makes 25 to 31 errors in 127 bits on the parents of the front end for margin, with a 46 mVppd eye at CTLE code 15: its sampling instant lies 0.44 to 0.50 UI from the eye's centre, and its delay line moves it by about 3.4 ps from code 10 to 63, so no code centres it. The transistor lane carries PRBS7 with no error at every corner |

### Figures that miss a budget

| item | reason |
|---|---|
| `lane_cpu_time` | the lane took 8.4 to 9.4 CPU-minutes a corner and the wireload lane 7.9 to 9.4 in CI of commit 4b49941 against the 8 CPU-minutes a corner of its budget (6.9 to 7.5 before the front end for margin): the CTLE stages at twice the width, the chain's .noise and the larger slicers; no attempt at a cut yet |
| `ci_cpu_time` | CI took 286.9 CPU-minutes (72.1 minutes on 8 cores, commit 4b49941) against 200: the lanes and wireload lanes grew to 7.9 to 9.4 CPU-minutes a corner with the front end for margin, and the flow takes about 68; earlier attempts (one BLAS thread a process, solver cuts in the block benches, the model's decks, the flow's pin access, the scan store as a ring) are in the failure notes, Sign-off time and Logic flow; CI on 2 cores was not run on this commit |

## Plots

![Detector model response at tt](plots/detector_tt.png)

Detector model response at tt, drawn by `make detector`.

![Eye at the slicer inputs at tt, transistor lane](plots/eye_tt.png)

Eye at the slicer inputs at tt, transistor lane, drawn by `make lane`.

Missing: Margin scan at tt, the logic on the lane model, beside the model's BER estimate (`scan_contour_tt.png`), not drawn yet; `make scan` draws it.

Missing: Bathtub at zero offset at tt, the logic on the lane model, beside the model's BER estimate (`scan_bathtub_tt.png`), not drawn yet; `make scan` draws it.

![Training on the lane model at tt](plots/training_tt.png)

Training on the lane model at tt, drawn by `make train`.

![The logic's routed layout](plots/flow_routed.png)

The logic's routed layout, drawn by the logic's OpenROAD flow (`benches/flow.py`).

## Regenerating this datasheet

`make datasheet` writes this page from the sign-off run in `build/signoff/kauri`; if that folder holds no `report.json`, it first runs `signoff run signoff/kauri.toml`, which takes about an hour on 8 cores. `make datasheet REPORT=FOLDER` writes it from the run in another folder, such as a CI clone's `build/signoff/kauri`.
