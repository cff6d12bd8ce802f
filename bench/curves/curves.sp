* =====================================================================================================================
* curves.sp: datasheet curves, gain against VCTL and frequency
* =====================================================================================================================
.include spice/elmva.sp
.include bench/fixture.inc
.param ccpl=100p rng=1 vctl=1.2
VCC   VCC      0  {vdd}
VDDD  VDDD     0  {vddd}
VEN   EN_S     0  {vddd}
VSP   SP       0  dc 0 ac 0.5
VSN   SN       0  dc 0 ac 0.5 180
VCTLS VCTL_S   0  {vctl}
VRNG  RANGE_S  0  {vddd*rng}
VTS   TS_S     0  0
VTM3  TM3_S    0  0
VTM2  TM2_S    0  0
VTM1  TM1_S    0  0
VTM0  TM0_S    0  0
.control
save outp outn inp inn
* ---- gain at 10 MHz against VCTL, 0 to 1.2 V in 50 mV steps, each range -----------------------------------------
let points = 0
foreach r 1 0
  foreach v 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2
    alterparam rng=$r
    alterparam vctl=$v
    reset
    ac lin 3 9e6 11e6
    let g = db(abs((v(outp)-v(outn))/(v(inp)-v(inn))))
    let gre = real((v(outp)-v(outn))/(v(inp)-v(inn)))
    meas ac gp find g at=10e6
    meas ac rp find gre at=10e6
    echo $r $v $&gp $&rp >> curve_gain.txt
    let points = points + 1
  end
end
echo "gain_points = $&points"
* ---- frequency response, 1 MHz to 3 GHz, VCTL 1.2 V and 0.7 V, each range: four sweeps in one file ----------------
set appendwrite
foreach r 1 0
  foreach v 1.2 0.7
    alterparam rng=$r
    alterparam vctl=$v
    reset
    ac dec 20 1e6 3e9
    let g = db(abs((v(outp)-v(outn))/(v(inp)-v(inn))))
    wrdata curve_freq.txt g
  end
end
.endc
.end
