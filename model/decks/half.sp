* model block run: one half alone in its fixture (babyscan_tgc_vga model, model/blocks.py)
* (ngspice keeps a vector in the plot of its analysis: each prints before the next.)
* A template: model/blocks.py writes it into the run folder with {fixture} (the half's
* fixture, benches/half_n_fixture.spice or half_p_fixture.spice) and {out} (the
* ammeter of the half's output, vop or vom) filled in. The half takes the input alone.
* 1. DC: VCTRL swept 0.3 to 1.3 V in 10 mV steps; the output's DC current -> dc.txt
*    (the steered fraction x of the nine units, and their current).
* 2. AC at the low end (x = 0) at 1, 5 and 10 MHz and at the high end (x = 1) at
*    1 and 5 MHz: the output over the half's own pin current (t) and the pin's admittance
*    (y = pin current over v(IN)).
* 3. Transient at the low end: a 5 MHz sine of 0.5 uA peak from the CMUT source (half
*    the specification's 1 uA; the model scales each half's second-order terms to the
*    share of the input current that it takes in the VGA); phasors at 5 and 10 MHz of the
*    pin current, v(IN) and the output, from correlation integrals over 10 periods
*    (3 to 5 us) after 15 periods for the slow loops, as the hd2 bench does.
.include header.spice
.include cells.spice
.include half_dc.spice
.include {fixture}
.options reltol=1e-5
.control
dc vcs 0.3 1.3 0.01
wrdata dc.txt i({out})
alter vcs dc=0.3
op
ac lin 1 1meg 1meg
let t = i({out})/i(vpin)
let y = i(vpin)/v(in)
let t0_1m_re = real(t)
let t0_1m_im = imag(t)
let y_1m_re = real(y)
let y_1m_im = imag(y)
print t0_1m_re t0_1m_im y_1m_re y_1m_im
ac lin 1 5meg 5meg
let th = i({out})/i(vpin)
let yh = i(vpin)/v(in)
let t0_5m_re = real(th)
let t0_5m_im = imag(th)
let y_5m_re = real(yh)
let y_5m_im = imag(yh)
print t0_5m_re t0_5m_im y_5m_re y_5m_im
ac lin 1 10meg 10meg
let tt = i({out})/i(vpin)
let yt = i(vpin)/v(in)
let t0_10m_re = real(tt)
let t0_10m_im = imag(tt)
let y_10m_re = real(yt)
let y_10m_im = imag(yt)
print t0_10m_re t0_10m_im y_10m_re y_10m_im
alter @iin[sin] = [ 0 0.5u 5meg 0 0 0 ]
tran 0.25n 5u 0 0.25n
let w = 2*pi*5e6
let sn1 = sin(w*time)
let cs1 = cos(w*time)
let sn2 = sin(2*w*time)
let cs2 = cos(2*w*time)
let po = i({out})
let pp = i(vpin)
let pv = v(in)
let m1 = po*sn1
let m2 = po*cs1
let m3 = po*sn2
let m4 = po*cs2
let m5 = pp*sn1
let m6 = pp*cs1
let m7 = pp*sn2
let m8 = pp*cs2
let m9 = pv*sn2
let m10 = pv*cs2
meas tran o1s integ m1 from=3u to=5u
meas tran o1c integ m2 from=3u to=5u
meas tran o2s integ m3 from=3u to=5u
meas tran o2c integ m4 from=3u to=5u
meas tran p1s integ m5 from=3u to=5u
meas tran p1c integ m6 from=3u to=5u
meas tran p2s integ m7 from=3u to=5u
meas tran p2c integ m8 from=3u to=5u
meas tran v2s integ m9 from=3u to=5u
meas tran v2c integ m10 from=3u to=5u
let hd_o1s = o1s
let hd_o1c = o1c
let hd_o2s = o2s
let hd_o2c = o2c
let hd_p1s = p1s
let hd_p1c = p1c
let hd_p2s = p2s
let hd_p2c = p2c
let hd_v2s = v2s
let hd_v2c = v2c
print hd_o1s hd_o1c hd_o2s hd_o2c hd_p1s hd_p1c hd_p2s hd_p2c hd_v2s hd_v2c
alter @iin[sin] = [ 0 0 5meg 0 0 0 ]
alter vcs dc=1.3
op
ac lin 1 1meg 1meg
let tx = i({out})/i(vpin)
let t1_1m_re = real(tx)
let t1_1m_im = imag(tx)
print t1_1m_re t1_1m_im
ac lin 1 5meg 5meg
let tf = i({out})/i(vpin)
let t1_5m_re = real(tf)
let t1_5m_im = imag(tf)
print t1_5m_re t1_5m_im
.endc
.end
