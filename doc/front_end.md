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

The figures below come from a front-end deck of the schematic, not from a bench of the sign-off: the lane's front
end as the model's block measurements build it (TIA pair, mean DAC, bias, CTLE, LA with its offset DAC, both
slicers), balanced at a 150 µA mean, with AC from the photocurrent through the detector to the LA's input at each
CTLE code and `.noise` at the LA's input at three or four codes near the best. The error rate is the statistical one
of random data at 200 µApp: the pulse response from the AC, every cursor from 8 before to 200 after the main one,
Gaussian noise of the `.noise` rms, 1 ps rms of clock jitter, at the best phase and threshold of the best code.
The deck was run by hand on 2026-12-22 on this design. The model's own row
`ber_at_200uapp`, with the whole chain's noise in the model, is the figure of record once that noise is in.

| corner | best code | -log10 BER, noise to 12 GHz | -log10 BER, noise to 40 GHz | noise to 12 / 40 GHz (mV rms) | main cursor (mV) | sum of other cursors (mV) | flatness 0.1 to 8 GHz (dB peak to peak) | band (GHz) |
|---|---|---|---|---|---|---|---|---|
| tt | 10 | 17.7 | 13.4 | 3.18 / 3.77 | 68.6 | 23.7 | 1.9 | 10 |
| ss_cold | 11 | 17.7 | 15.2 | 3.82 / 4.26 | 93.9 | 45.5 | 5.3 | 8.0 |
| ss_hot | 11 | 9.7 | 8.3 | 2.95 / 3.33 | 58.6 | 36.7 | 7.8 | 7.1 |
| ff_cold | 12 | 13.0 | 8.1 | 3.01 / 4.02 | 62.8 | 28.7 | 3.3 | 14.2 |
| ff_hot | 13 | 10.7 | 7.1 | 2.69 / 3.48 | 46.5 | 19.1 | 2.7 | 12.6 |

The same deck on the first front end (commit 8c53712) gave 4.9 and 3.5 at tt (code 8, 3.13 and 4.13 mV of noise,
a main cursor of 34.3 mV) and 1.8 and 1.4 at ff_hot (code 8, 2.42 and 3.53 mV, 20.2 mV). The band is the frequency
where the response from the photocurrent falls 3 dB below its mean from 1 to 4 GHz, on a grid of 20 points a decade.

The noise at the LA's input, to 12 GHz, by block at the best code, with the offset DAC at 2.4 times its first
current (each device's total from `.noise`, added in quadrature within a block; the blocks add in quadrature to
about 1.15 times the total):

| block | tt, code 10 (mV) | ff_hot, code 13 (mV) |
|---|---|---|
| TIA half A | 3.05 | 2.50 |
| CTLE1 | 1.42 | 1.27 |
| offset DAC | 0.95 | 0.95 |
| CTLE2 | 0.86 | 0.84 |
| CTLE3 | 0.84 | 0.84 |
| detector model's resistors | 0.31 | 0.22 |
| TIA half B, mean DAC, LA | under 0.07 each | under 0.07 each |
| total | 3.22 | 2.73 |

The noise after the TIA now adds 0.46 of TIA half A's noise power at tt and 0.62 at ff_hot, against the plan's half.
Half B and the mean DAC, 1.07 and 0.39 mV before, are gone behind the replica filter.

The block benches on this design (schematic):

| bench | corner | figure |
|---|---|---|
| `ctle` | ss_cold, ss_hot | `ctle_peaking_low` 2.53 and 2.18 dB (at most 3), `ctle_peaking_high` 20.6 and 18.5 dB (at least 15); at code 15, +16.0 and +12.1 dB at 8 GHz and -4.6 and -6.5 dB at DC (ss_cold with the offset DAC at 2.4 times its first current, a lighter load on CTLE3 than the final 2.8) |
| `ctle` (`make crossed`, the 2.4 times DAC) | ss_hot, every resistor and capacitor 20 % low | +10.8 dB at 8 GHz at code 15 (9.55 before), 15.9 dB of peaking, 0.56 dB at code 0 |
| `headroom` | all five | least Vds - Vdsat 14.7 mV at ss_cold, 18.9 at ss_hot, 50.9 at tt, 42.4 at ff_cold, 40.1 at ff_hot (`tia_ctle1_headroom` met) |
| `tia` | tt, ss_hot, ff_hot | Zt 419, 500 and 330 Ω at 100 MHz; bandwidth 9.8, 7.0 and 11.8 GHz at a 150 µA mean; 0.97, 0.90 and 1.11 mW a half; half A's input noise to 12 GHz 1.67, 2.28 and 1.69 µA rms, the pair's 2.40, 3.27 and 2.45 |
| `chainoffset` | all five | `offset_coverage` 9.4 mV at ss_cold, 31.6 at ss_hot, 40.4 at tt, 30.1 at ff_cold, 33.4 at ff_hot (25.7, 39.7, 29.6, 17.5 and 26.6 before); offset DAC reach ±157 to ±164, ±139, ±158 to ±172, ±160 to ±184 and ±129 to ±163 mV, mean step 1.26, 1.09, 1.29, 1.35 and 1.15 mV |
| `lane` | tt | 0 errors in 127 bits, eye 326.4 mVppd and 0.78 UI, energy 0.327 pJ/bit (0.293 before), latency 2.13 ns, sampling offset -0.051 UI, eye centre 0.27 %, model agreement 2.9 %, trained CTLE code 12; 8.6 CPU-minutes |
| `lane` | ss_hot | 0 errors in 127 bits, eye 310.6 mVppd and 0.80 UI, latency 2.18 ns, sampling offset -0.028 UI, eye centre 0.16 %, model agreement 3.8 %, trained CTLE code 11; 8.9 CPU-minutes |
| `lane` | ff_hot | no figure: the lane deck found no operating point at the trained codes (CTLE 15, mean DAC 157, offset 4); the deck with the first design's blocks fails at those codes too (failure notes, Front end for margin) |
| `la` (the 2.4 times DAC) | ss_cold, ss_hot, ff_hot, at the rows' passives | `la_gain_low_passives` 26.6, 22.5 and 24.7 dB; `la_swing_low_passives` 333.7, 273.9 and 327.8 mVppd; `la_swing_high_passives` 346.2, 314.5 and 342.3 mVppd |
| `meandac` | tt | full scale 541.2 µA, LSB 1.08 µA, least step 1.03 µA |


## Not met

- **The error rate at 200 µApp misses 1e-12 at ss_hot and ff_hot.** The deck above reads 9.7 at ss_hot and 10.7
  at ff_hot with the noise to 12 GHz, and 7.1 to 8.3 at ss_hot, ff_cold and ff_hot with the noise to 40 GHz, against
  12. At ss_hot the band is 7.1 GHz and the other cursors add to 63 % of the main one; at ff_hot the band is 12.6
  GHz and TIA half A's noise is 2.5 of the 2.7 mV. tt and ss_cold reach 13.4 and 15.2 even with the noise to 40 GHz.
  The next steps are a band limit that does not move with rfac × cfac, and a TIA whose bandwidth at ss does not
  fall with its Rf (failure notes, Front end for margin).
- **The TIA's budgets.** With Rf at 450 Ω the TIA alone reaches 5.97 GHz at ss_hot and 6.71 GHz at ss_cold at a
  300 µA mean (the `tia` bench's deck with the photocurrent and the mean DAC at 300 µA, run by hand), under the plan's
  8 GHz, and takes 1.11 mW a half at ff_hot, over the plan's 1.0 mW. The Budgets table above gives both budgets
  re-balanced with their reasons.
- **The offset DAC's current and step.** The plan asked for less standing current and a finer step at the LA's
  input. The DAC takes 2.8 times its first current, and its mean step is 1.09 to 1.35 mV against 0.95 to 1.16
  before, because CTLE3's load halved and the reach it needs grew with the DC swing at code 0. Its noise at the LA's
  input, 0.95 mV to 12 GHz at ff_hot at 2.4 times the current, is no lower than the 0.82 mV of the first design.
- **Other detectors.** The code range holds the best code at 10 to 13 of 15 on the specification's detector. The
  training cases on detectors of 5 and 10 dB per decade and on a lighter one are run by the logic's bench, not here.
