* ======================================================================================================================
* hd3.sp: third harmonic at 10 MHz, 1 Vpp differential output
* ======================================================================================================================
.include spice/elmva.sp
.include bench/fixture.inc

* ---- sources: maximum gain, code 0; 10 nF coupling (6 kHz corner: no start-up transient in the record) ---------------
.param ccpl=10n rng=1 vctl=1.2
VCC    VCC     0 {vdd}
VDDD   VDDD    0 {vddd}
VEN    EN_S    0 {vddd}
VSP    SP      0 dc 0 ac 0.5 sin(0 0.01 10e6)
VSN    SN      0 dc 0 ac 0.5 180 sin(0 -0.01 10e6)
VCTLS  VCTL_S  0 {vctl}
VRANGE RANGE_S 0 {vddd*rng}
VTS    TS_S    0 0
VTM3   TM3_S   0 0
VTM2   TM2_S   0 0
VTM1   TM1_S   0 0
VTM0   TM0_S   0 0

* ---- records: hd3_hi.txt, hd3_lo.txt ---------------------------------------------------------------------------------
* The post script takes the Fourier transform of the last 8 whole periods, checks the fundamental within
* 2 % of 1 Vpp and prints hd3_hi_dbc, hd3_lo_dbc, out_vpp_*: each range by itself (R5).
* 0.5 ns largest step (67 points a period of the third harmonic): at tt -47.861 / -68.775 dBc against -47.857 /
* -68.823 dBc with 0.25 ns, in two thirds of the time.
.control
save outp outn sp sn
* ---- high range: amplitude from the 10 MHz gain, then 10 periods -----------------------------------------------------
ac lin 3 9e6 11e6
let gs = abs((v(outp)-v(outn))/(v(sp)-v(sn)))
meas ac gsrc_hi find gs at=10e6
let amp = 0.25 / gsrc_hi
let ampn = -amp
set amp1 = "$&amp"
alter @vsp[sin] = [ 0 $&amp 10e6 ]
alter @vsn[sin] = [ 0 $&ampn 10e6 ]
* a first short transient corrects the amplitude for the compression that the ac gain can't see
tran 0.1n 0.5u 0 0.5n
let vout = v(outp) - v(outn)
let vs = vout * sin(2 * pi * 10e6 * time)
let vc = vout * cos(2 * pi * 10e6 * time)
meas tran s1_hi integ vs from=0.3u to=0.5u
meas tran c1_hi integ vc from=0.3u to=0.5u
* the fundamental over the two whole periods from 0.3 to 0.5 us, peak to peak
let vpp1 = 4 * sqrt(s1_hi * s1_hi + c1_hi * c1_hi) / 2e-7
let amp = $amp1 / vpp1
let ampn = -amp
alter @vsp[sin] = [ 0 $&amp 10e6 ]
alter @vsn[sin] = [ 0 $&ampn 10e6 ]
tran 0.1n 1u 0 0.5n
let vout = v(outp) - v(outn)
wrdata hd3_hi.txt vout
* ---- low range, the same ---------------------------------------------------------------------------------------------
alterparam rng=0
reset
ac lin 3 9e6 11e6
let gs = abs((v(outp)-v(outn))/(v(sp)-v(sn)))
meas ac gsrc_lo find gs at=10e6
let amp = 0.25 / gsrc_lo
let ampn = -amp
set amp1 = "$&amp"
alter @vsp[sin] = [ 0 $&amp 10e6 ]
alter @vsn[sin] = [ 0 $&ampn 10e6 ]
* a first short transient corrects the amplitude for the compression that the ac gain can't see
tran 0.1n 0.5u 0 0.5n
let vout = v(outp) - v(outn)
let vs = vout * sin(2 * pi * 10e6 * time)
let vc = vout * cos(2 * pi * 10e6 * time)
meas tran s1_lo integ vs from=0.3u to=0.5u
meas tran c1_lo integ vc from=0.3u to=0.5u
* the fundamental over the two whole periods from 0.3 to 0.5 us, peak to peak
let vpp1 = 4 * sqrt(s1_lo * s1_lo + c1_lo * c1_lo) / 2e-7
let amp = $amp1 / vpp1
let ampn = -amp
alter @vsp[sin] = [ 0 $&amp 10e6 ]
alter @vsn[sin] = [ 0 $&ampn 10e6 ]
tran 0.1n 1u 0 0.5n
let vout = v(outp) - v(outn)
wrdata hd3_lo.txt vout
.endc
.end
