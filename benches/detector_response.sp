Detector response
.include benches/detector.sp

* photocurrent, 1 mA single-bit pulse, 62.5 ps with 2 ps edges
Iphoto 0 photo dc 0 ac 1 pwl(0 0 100p 0 102p 1m 162.5p 1m 164.5p 0)
Xdetector photo pad detector

* short circuit at the pad
Vshort pad 0 0

.control
* take the response at DC
ac lin 1 1 1
let dc_value = db(-i(vshort))
set dc_db = "$&dc_value"
let dc_response = -i(vshort)
wrdata detector_dc.txt real(dc_response)

* measure the small-signal response
ac lin 16000 62.5meg 1t
let response = -i(vshort)
let response_db = db(response)
meas ac at_800m_db find response_db at=800meg
meas ac at_8g_db find response_db at=8g
let loss = $dc_db - at_8g_db
let slope = at_800m_db - at_8g_db
echo "dc_db = $dc_db"
echo "loss_8g_db = $&loss"
echo "slope_db_per_decade = $&slope"
wrdata detector_ac.txt real(response) imag(response)

* take the single-bit pulse
tran 0.25p 16n 0 0.25p
linearize
let pulse = -i(vshort)
wrdata detector_pulse.txt pulse
.endc
.end
