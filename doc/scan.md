# Margin scan

The logic's margin scan measures the eye that each slicer sees on the trained lane. At each of the 64 delay codes
the scan sequencer counts each slicer's errors at its trained trim in one window, the bathtub at zero offset, and
then finds the trim codes at which each slicer starts to make errors above and below the trained one, the eye's
contour. The guide Training and checking, section Margin scan, describes the sequence, and the guide Registers,
section Scan results, the `SCAN_INDEX`, `SCAN_EDGES` and `SCAN_ERRORS` registers through which you read it. The
results sit in a ring of 64 entries that each read of `SCAN_ERRORS` moves on by one, so you read them in the order
of the delay codes, from code 0 to code 63, with `SCAN_INDEX` naming the code of each.

## Running it

    make scan
    make scan SCAN_CORNER=ss_hot

`make scan` runs the model bench at the corner (`signoff sim signoff/kauri.toml model --corner CORNER`), which
measures the blocks through the corner's header and netlist, fits the lane model and trains the logic on it. It then
runs `benches/scan.py` on that run's folder. The script builds `rx_logic` in Icarus and closes it around the same
fitted model in cocotb, as the product would run it: it writes `START` to the command register, waits for training
to end, writes `SCAN`, polls `SCAN_STATUS` until the scan ends, and reads the 64 entries in order through the
registers, then `SCAN_INDEX` and `SCAN_EDGES` once more. A training that ends in any status but done, a scan that
ends in any scan status but done, a scan that leaves the lane on other codes than the trained ones, a `SCAN_INDEX`
that does not count from 0 to 63 over the reads, a last read that does not show code 0's entry again, or an entry
that the scan cannot have written (more errors than bits, edges that do not hold the trained trim) stops the script
with an error and `make scan` fails, with no plot drawn.
`SCAN_OUT` sets the run folder, `build/scan` by default.

The script turns trim codes into millivolts at the slicer input with the trim step of the model's fit, so that a
higher trim code gives a lower threshold, and delay codes into picoseconds with the fitted clock path, each slicer
from its own clock edge. The eye width at the trained trim spans the error-free delay codes around the trained one,
each end halfway to the first code with errors, and the eye height at the trained delay code is the span of the
error-free trim codes there. Both come from one window of 2048 bits a slicer at each point, so they are the
contour at which a window first meets an error (about 3e-4), found to 2 trim codes, not a low error rate.

Beside the scan the plots draw an estimate, the model's statistical eye at the same codes: the BER of random data
at each delay code and trim code, with the ISI of the model's pulse response, the TIA's measured input noise white
to 12 GHz and the slicer's own noise, as the bit-by-bit model that the logic scanned draws them, and 1 ps rms of
clock jitter. Its contours at 1e-3, 1e-6 and 1e-12 are estimates from the model, not counts of errors.

The scan and the estimate do not measure at the same point. The scan counts the bit-by-bit model's own decisions at
the slicer, after the LA has limited the signal and its output stage has filtered it. The estimate decides at the
LA's input, against the slicer's threshold referred there through the LA's static transfer curve, which holds near
the eye's centre but not where the LA compresses. Away from the centre the two part, so each run's table gives the
error ratio of the model's own words with the trims at the scan's edges beside the estimate there.

## Results

The section of each corner below is written by `benches/scan.py` from its last run at that corner, and names it.
Every figure in it comes from the lane model fitted to the schematic's block benches, not from the transistor lane.

<!-- scan results: written by benches/scan.py -->

No scan of the front end that ships is recorded here. `benches/scan.py` still draws its estimate with the TIA's
noise alone, white to 12 GHz, while the lane model now draws the whole chain's noise, so the estimate would not be
that of the model that the logic scans.

<!-- end of scan results -->
