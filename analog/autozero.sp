* Autozero switch
* A transmission gate across CTLE1's outputs. With enable high, CTLE2 sees no differential input, so the offset
* DAC cancels the offsets of CTLE2, CTLE3 and the LA alone. About 15 % of CTLE1's differential output is left
* against its 2.6 kohm output, and the mean DAC takes it up afterwards. A switch twice as wide would halve it and
* cost the CTLE 0.4 dB at 8 GHz.
.subckt autozero inp inn enable vdd vss

* short the inputs
Nshortp inp enablebar inn vdd pmos_lvt nfin=24 asej=2.136e-14 adej=2.136e-14 psej=1.362e-06 pdej=1.362e-06 $ 0.8 kohm at ss_cold, Vsg 0.4 V
Nshortn inp enable inn vss nmos_lvt nfin=12 asej=1.068e-14 adej=1.068e-14 psej=7.14e-07 pdej=7.14e-07 $ 5 kohm at ss_cold, helps at ff

* invert the enable
Ninvertn enablebar enable vss vss nmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ static gate drive
Ninvertp enablebar enable vdd vdd pmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ static gate drive

* wire loads
Cw_enablebar enablebar 0 {cw}
.ends autozero
