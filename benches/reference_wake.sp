reference wake and start-up

* rails and timing
.param rsource=100 tramp=100u thold=20u
.param tstart='2*tramp+thold'

* wake ramp, slow range: up to vdd, hold, down to 0.6 V
vsupw supw 0 pwl(0 0 {tramp} {vdd} {tramp+thold} {vdd} {tstart} 0.6)
rsupw supw railw {rsource}
vmw railw vddw 0
xw 0 nbw wakew vddw 0 reference
vrepw railw repw 0
xrepw repw nbw 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
cnbw nbw 0 2p
cwakew wakew 0 20f

* live value, fast range, from an operating point
vsupf railf 0 {vdd}
vmf railf vddf 0
xf vddf nbf wakef vddf 0 reference
vrepf railf repf 0
xrepf repf nbf 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
cnbf nbf 0 2p
.nodeset v(nbf)=0.6

* start-up from a 2 us ramp
vsup2 sup2 0 pwl(0 0 2u {vdd})
rsup2 sup2 rail2 {rsource}
x2 rail2 nb2 wake2 rail2 0 reference
vrep2 rail2 rep2 0
xrep2 rep2 nb2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
cnb2 nb2 0 2p

* start-up from a 100 us ramp
vsup100 sup100 0 pwl(0 0 100u {vdd})
rsup100 sup100 rail100 {rsource}
x100 rail100 nb100 wake100 rail100 0 reference
vrep100 rail100 rep100 0
xrep100 rep100 nb100 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
cnb100 nb100 0 2p

* brown-out: vdd down to 0.6 V in 1.5 us, held 2 us, back in 1 us
.param tbrown=20u
vsupb supb 0 pwl(0 {vdd} {tbrown} {vdd} {tbrown+1.5u} 0.6 {tbrown+3.5u} 0.6 {tbrown+4.5u} {vdd})
rsupb supb railb {rsource}
xb 0 nbb wakeb railb 0 reference
cnbb nbb 0 2p
cwakeb wakeb 0 20f
bwakeb wakeboff 0 v=v(wakeb)-0.5*v(railb)

* figures in uA, us and percent
biuw iuw 0 v=i(vrepw)*1e6
bitw itw 0 v=i(vmw)*1e6
bitf itf 0 v=i(vmf)*1e6
biuf iuf 0 v=i(vrepf)*1e6
berr2 err2 0 v=abs(i(vrep2)/i(vrepf)-1)*100
berr100 err100 0 v=abs(i(vrep100)/i(vrepf)-1)*100
bwake wakeoff 0 v=v(wakew)-0.5*v(vddw)
btime tus 0 v=time*1e6

.tran 20n {tstart}
.meas tran iu_ua find v(iuw) at={tramp+thold-1u}
.meas tran iu_fast_ua find v(iuf) at={tramp+thold-1u}
.meas tran i_total_slow_ua avg v(itw) from={tramp+5u} to={tramp+thold}
.meas tran i_total_fast_ua avg v(itf) from={tramp+5u} to={tramp+thold}
.meas tran iu_ss_095_ua find v(iuw) when v(vddw)=0.95 rise=1
.meas tran wake_rise_v find v(vddw) when v(wakeoff)=0 rise=last
.meas tran iu_at_wake_ua find v(iuw) when v(wakeoff)=0 rise=last
.meas tran wake_fall_v find v(vddw) when v(wakeoff)=0 fall=last
.meas tran iu_at_fall_ua find v(iuw) when v(wakeoff)=0 fall=last
.meas tran t_start_2us_us find v(tus) when v(err2)=10 cross=last
.meas tran err_2us_10us_pct find v(err2) at=10u
.meas tran err_100us_pct find v(err100) at=101u
.meas tran wake_end_v find v(wakew) at={tstart-1u}
.meas tran brown_cross_s when v(railb)=0.8 fall=1
.meas tran brown_fall_s when v(wakeboff)=0 fall=1 from={tbrown}
.meas tran brown_fall_v find v(railb) when v(wakeboff)=0 fall=1 from={tbrown}
.meas tran brown_fall_us param='(brown_fall_s-brown_cross_s)*1e6'
.meas tran brown_rise_s when v(wakeboff)=0 rise=1 from={tbrown+3.5u}
.meas tran brown_rise_us param='(brown_rise_s-tbrown-4.5u)*1e6'
.end
