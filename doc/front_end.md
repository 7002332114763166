# Front end

The front end takes the detector's photocurrent at the pad to the LA's input, where the lane decides each bit. It
is built for margin: a 1e-12 error rate at 200 µApp at every corner, counted from the whole chain's noise and the
pulse response at the CTLE code that training keeps, with 1 ps rms of clock jitter. This guide gives the design
first, then the block budgets that it changes, then the figures that it reaches and the ones it misses.

## Design

| block | file | what sets its sizes |
|---|---|---|
| TIA half | `analog/tia_half.sp` | Rf of 450 Ω × rfac (Zt about 410 Ω at tt, 1.45 times the first design), so that the CTLE's noise sits further below the TIA's own. Rlift of 2.2 kΩ keeps Rf/Rlift at 0.2, so the output stays where the headroom of the PMOS input and CTLE1's pair allows. |
| CTLE stage | `analog/ctle_stage.sp` | Twice the width of the first design: 192-fin pair and tails, 1.4 kΩ loads, switches and capacitors doubled. The gain and zeros stay and each stage's noise power halves. Parameters `rfilter` and `cfilter` low-pass the `inn` input. |
| CTLE | `analog/ctle.sp` | All three stages take the one shared code. CTLE1 (`rdeg` 1.1 kΩ, `cdeg` 2.6 pF) and CTLE2 (2.2 kΩ, 117 fF) place zeros at about 0.05 and 0.6 GHz at code 15 and tt. CTLE3 (1.12 kΩ, 4.7 fF, slices at a quarter of their conductance) is a flat gain stage at code 0 and lifts the band's top by about 2 dB at code 15, its zero near 30 GHz. The fixed degeneration capacitors of CTLE1 and CTLE2 stay at 30 and 1.35 fF. CTLE1 takes half B through 5 kΩ and 1 pF (32 MHz). |
| offset DAC | `analog/offsetdac.sp` | 2.8 times the current of the first design (280 µA tails and sources, resistors over 2.8), so that its reach at the LA's input still covers the chain's offsets and half the DC swing into CTLE3's halved load. |

You set the CTLE with the one shared code of the specification, and it tunes all three stages. A higher code takes
resistor slices out of each stage's degeneration and switches capacitor branches in, so the boost below 1 GHz rises
and the zeros of CTLE1 and CTLE2 move down together. The detector's diffusion tail has fixed poles from 0.1 to 1 GHz,
while every resistor and capacitor moves by ±20 % over the corners, so a fast corner wants a higher code than a slow
one.

CTLE3 tunes only the top of the band. In the first design its zero near 5 GHz rose with the code, and at a fast
corner, where the chain's band is wide, the codes that flatten the low frequencies peaked the band at 6 to 8 GHz and
left a first post-cursor of -6 mV. Its slices now carry a quarter of their first conductance, so its gain at DC falls
by under 2 dB from code 0 to code 15, and its capacitor branches put its zero near 30 GHz. At code 0 it is a flat
gain stage, and the lowest code stays flat, as the `ctle_peaking_low` row asks. The three stages at twice the width
take 0.73 to 0.75 mW together at ss (the `ctle` bench).

The replica half carries only the mean photocurrent and noise. Its output reaches CTLE1's second input through a
5 kΩ and 1 pF low-pass inside the CTLE stage, so its noise and the mean DAC's stop at 32 MHz, where the CTLE's gain
is low. The pole settles in 5 ns, inside the 32 ns that training lets a window settle after the mean DAC moves.

No capacitor limits the band. The chain's own poles give a band from the photocurrent to the LA's input, through the
detector, of about 10 GHz at tt, 12.6 GHz at ff_hot and 7.1 GHz at ss_hot. A band-limit capacitor across CTLE3's
outputs was tried and dropped: every size that brought ff_hot near 11 GHz narrowed ss_hot below 6.5 GHz, because the
pole moves with rfac × cfac by 2.25 times over the corners (failure notes, Front end for margin).

## Budgets

The table gives each block budget that this design changes, the plan's budget before it, and the reason.

| block | budget before | budget now | reason |
|---|---|---|---|
| TIA half | Rf ≤ 330 Ω, Zt about 290 Ω | Rf 450 Ω, Zt about 410 Ω | More gain ahead of the CTLE's noise. The TIA pair's own noise and the CTLE's were of equal size. |
| TIA half | at least 8 GHz at ss | at least 5.5 GHz at ss at a 300 µA mean | With Rf at 450 Ω the TIA alone reaches 5.97 GHz at ss_hot and 6.71 GHz at ss_cold at a 300 µA mean (7.0 GHz at ss_hot at 150 µA). The band that counts is the chain's, from the photocurrent to the LA's input, which the CTLE shapes. |
| TIA half | at most 1.0 mW a half | at most 1.2 mW a half at ff | The TIA's current sets its input noise, the chain's largest share; the lane's energy stays under 0.5 pJ/bit at tt. |
| CTLE | zeros near 0.2, 1.2 and 5 GHz | zeros near 0.05, 0.6 and 30 GHz at code 15 and tt, CTLE3 tuning the band's top by about 2 dB | CTLE3's zero in the band over-peaked the fast corners. |
| CTLE | at least 22 dB of peaking at code 15 at ss | at least 18 dB at code 15 at ss | CTLE3 peaks little. The `ctle_peaking_high` row's 15 dB holds. |
| offset DAC | about ±105 to 130 mV at the LA's input | covers `offset_coverage` with its load halved | CTLE3's load is half the first design's, and the DC swing at code 0 is 1.45 times larger. |
| chain | (none) | band of the chain to the LA's input 10 to 12 GHz at tt | Noise above the band costs margin and adds no signal. |
| chain | (none) | -log10 BER at 200 µApp at least 12 at every corner, the whole chain's noise, 1 ps rms jitter | The margin the specification's error rate needs at the LA's input. |

## Figures

The figures of record come from CI's run of 2026-12-22 at commit 4b49941 on the schematic: the model bench for the
error rate and the noise (a model fitted to the block benches, with the whole chain's `.noise`), and the block and
lane benches for the rest. The README's lane model table gives every stage's share at every corner.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| trained CTLE code | 14 | 14 | 13 | 13 | 5 |
| best CTLE code at 1e-12 | 9 | 11 | 11 | 12 | 12 |
| -log10 BER at 200 µApp | 9.7 | 13.4 | 8.5 | 5.7 | 3.8 |
| swing that reaches 1e-12 (µApp) | 230.1 | 183.4 | 257.7 | over 300 | over 300 |
| noise at the LA's input (mV rms) | 4.66 | 5.08 | 3.80 | 4.69 | 2.91 |
| of it TIA half A (mV rms) | 3.91 | 4.34 | 2.95 | 3.96 | 2.00 |
| of it CTLE1 (mV rms) | 1.91 | 2.06 | 1.68 | 1.89 | 1.27 |
| flatness 0.1 to 8 GHz, peak to peak (dB) | 5.18 | 5.17 | 6.45 | 6.51 | 5.67 |
| training time (µs) | 57.5 | 52.7 | 50.4 | 48.5 | 37.3 |

| bench | figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| `ctle` | peaking at code 0 (dB, at most 3) | - | 2.35 | 2.06 | - | - |
| `ctle` | peaking at code 15 (dB, at least 15) | - | 22.9 | 20.8 | - | - |
| `headroom` | least Vds less Vdsat (mV) | 50.9 | 14.7 | 18.9 | 42.4 | 40.1 |
| `chainoffset` | offset coverage margin (mV) | 39.9 | 8.2 | 31.2 | 29.6 | 32.9 |
| `lane` | errors in 127 bits | 0 | 0 | 0 | 0 | 0 |
| `lane` | eye height (mVppd) | 324.8 | 308.5 | 311.6 | 347.7 | 258.5 |
| `lane` | eye width (UI) | 0.78 | 0.73 | 0.80 | 0.87 | 0.78 |
| `lane` | eye height at the LA's input (mVppd) | 60.5 | 79.9 | 44.1 | 43.1 | 18.8 |
| `lane` | energy (pJ/bit) | 0.328 | 0.271 | 0.287 | 0.403 | 0.429 |
| `lane` | model against lane, slicer inputs (%) | 2.7 | 5.2 | 4.1 | 1.0 | 12.6 |
| `lane` | model against lane, LA's input (%) | 1.1 | 2.9 | 1.6 | 0.2 | 0.5 |

The `tia` bench, which no row uses, ran by hand on the front end before CTLE3 took the code (the TIA has not
changed since): Zt 419, 500 and 330 Ω at 100 MHz at tt, ss_hot and ff_hot, a bandwidth of 9.8, 7.0 and 11.8 GHz at
a 150 µA mean, 0.97, 0.90 and 1.11 mW a half, and half A's input noise to 12 GHz 1.67, 2.28 and 1.69 µA rms. With a
300 µA mean it reaches 5.97 GHz at ss_hot and 6.71 GHz at ss_cold. The CTLE at ss_hot with every resistor and
capacitor 20 % low (`benches/crossed.py --benches ctle`) gives +11.1 dB at 8 GHz at code 15 against the +10 dB budget.

## Not met

- **The error rate at 200 µApp misses 1e-12 at four corners.** The model bench reads 9.7 at tt, 13.4 at ss_cold, 8.5 at ss_hot, 5.7 at ff_cold, 3.8 at ff_hot against 12. The
  fast corners' band reaches 12 to 14 GHz, and the noise above 12 GHz, which no band limit holds at both process
  extremes, costs them most; training also keeps a code up to 7 from the model's best. The next steps are a
  band limit that does not move with rfac × cfac, a TIA whose bandwidth at ss does not fall with its Rf, and a
  ranking whose finalists are not chosen at the 4e-3 contour (failure notes, Front end for margin).
- **The TIA's budgets.** With Rf at 450 Ω the TIA alone reaches 5.97 GHz at ss_hot and 6.71 GHz at ss_cold at a
  300 µA mean (the `tia` bench's deck with the photocurrent and the mean DAC at 300 µA, run by hand), under the plan's
  8 GHz, and takes 1.11 mW a half at ff_hot, over the plan's 1.0 mW. The Budgets table above gives both budgets
  re-balanced with their reasons.
- **The offset DAC's current and step.** The plan asked for less standing current and a finer step at the LA's
  input. The DAC takes 2.8 times its first current, and its mean step is 1.09 to 1.35 mV against 0.95 to 1.16
  before, because CTLE3's load halved and the reach it needs grew with the DC swing at code 0. Its noise at the LA's
  input, 0.95 mV to 12 GHz at ff_hot at 2.4 times the current, is no lower than the 0.82 mV of the first design.
- **Other detectors.** The specification's detector trains at codes 12 to 15 of 15 at every corner, so the fast
  corners sit at the top of the code range.

## The lane on a lighter detector

You can run the transistor lane on any detector of `tests/cases/detectors.json` with `benches/lane.py --detector
NAME` in a signoff run folder: the model trains on that detector's response and the lane deck carries the same
ladder. On the `lighter` detector (8 dB at 8 GHz, half the specification's loss) at tt, in a run of this design on
2026-12-22 (schematic, 127 bits of PRBS7, 9.4 CPU-minutes), the logic trained to done in 60.8 µs and kept CTLE code
4, and the lane carried the data.

| figure | lighter detector, tt |
|---|---|
| errors in 127 bits | 0 |
| eye height at the slicer inputs | 321.9 mVppd |
| eye width | 0.81 UI |
| eye height at the LA's input | 74.0 mVppd |
| sampling offset | -0.049 UI |
| model against the lane, slicer inputs and LA's input | 2.0 % and 1.3 % |
| energy | 0.334 pJ/bit |
| trained codes | mean DAC 174, offset 10, CTLE 4, delay 41, trims 0 and 0 |
