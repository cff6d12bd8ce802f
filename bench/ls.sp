* ======================================================================================================================
* ls.sp: the level shifter alone, a 1.2 V CMOS edge in, about 0.5 pF of hv gates on each output
* ======================================================================================================================

.include spice/elmva_ls.sp
.param vcc_b={vdd} vddd_b={vddd}

* ---- supplies: the corner's, then VDDD 1.08 V with VCC 3.6 V and 1.32 V with 3.0 V (set below) -----------------------
VCC     VCC     0     {vcc_b}
VDDD    VDDD    0     {vddd_b}

* ---- source: 1 ns edges through 50 ohm into a kit inverter on VDDD, as the trim register's output stage drives A -----
VIN     IN_S    0     pulse(0 1.2 5n 1n 1n 49n 100n)
RIN     IN_S    IN    50
XDRV    AB_DRV  IN    VDDD 0 sg13g2_inv_2
XDRV2   A       AB_DRV VDDD 0 sg13g2_inv_2

* ---- device under test -----------------------------------------------------------------------------------------------
XDUT    VCC     VDDD  0     A     Y     YB    elmva_ls

* ---- loads: six range-switch gates (w=40u l=0.45u, ng=8) on each output: 0.49 pF charged 0 to 3.3 V at tt ------------
XLY1    0 Y  0 0 sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.7u pd=43.0u
XLY2    0 Y  0 0 sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.7u pd=43.0u
XLY3    0 Y  0 0 sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.7u pd=43.0u
XLY4    0 Y  0 0 sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.7u pd=43.0u
XLY5    0 Y  0 0 sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.7u pd=43.0u
XLY6    0 Y  0 0 sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.7u pd=43.0u
XLB1    0 YB 0 0 sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.7u pd=43.0u
XLB2    0 YB 0 0 sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.7u pd=43.0u
XLB3    0 YB 0 0 sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.7u pd=43.0u
XLB4    0 YB 0 0 sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.7u pd=43.0u
XLB5    0 YB 0 0 sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.7u pd=43.0u
XLB6    0 YB 0 0 sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.7u pd=43.0u

.control
save a y yb vcc vddd
let worst_delay = 0
let worst_high = 0
let worst_low = 0
* ---- the corner's supplies, then lvhv (VDDD 1.08 V, VCC 3.6 V: the latch's hardest flip) and hvlv (1.32 V, 3.0 V) ----
foreach run 0 1 2
  if $run = 1
    set vd = 1.08
    set vc = 3.6
    set tag = lvhv
    alterparam vddd_b = $vd
    alterparam vcc_b = $vc
    reset
  end
  if $run = 2
    set vd = 1.32
    set vc = 3.0
    set tag = hvlv
    alterparam vddd_b = $vd
    alterparam vcc_b = $vc
    reset
  end
  tran 10p 100n
  if $run = 0
    meas tran vd_m find v(vddd) at=1n
    meas tran vc_m find v(vcc) at=1n
    set vd = "$&vd_m"
    set vc = "$&vc_m"
    set tag = corner
  end
  let ha = $vd / 2
  let hc = $vc / 2
  set ha = "$&ha"
  set hc = "$&hc"
* delays from A's 50 % to each output's 50 %: A rises at about 5.5 ns, falls at about 55.5 ns
* (a failed measure leaves its variable unset and stops the run)
  meas tran d_yr trig v(a) val=$ha rise=1 targ v(y)  val=$hc rise=1
  meas tran d_yf trig v(a) val=$ha fall=1 targ v(y)  val=$hc fall=1
  meas tran d_br trig v(a) val=$ha fall=1 targ v(yb) val=$hc rise=1
  meas tran d_bf trig v(a) val=$ha rise=1 targ v(yb) val=$hc fall=1
* levels 40 ns after each edge: Y high and YB low near 50 ns, the reverse near 100 ns
  meas tran y_hi  avg v(y)  from=45n to=50n
  meas tran yb_lo avg v(yb) from=45n to=50n
  meas tran y_lo  avg v(y)  from=95n to=100n
  meas tran yb_hi avg v(yb) from=95n to=100n
  let dmax = max(max(d_yr, d_yf), max(d_br, d_bf))
  let hmax = max(abs($vc - y_hi), abs($vc - yb_hi))
  let lmax = max(abs(y_lo), abs(yb_lo))
  let dmax_ns = dmax / 1e-9
  let hmax_mv = hmax * 1e3
  let lmax_mv = lmax * 1e3
  echo "ls_delay_ns_$tag = $&dmax_ns"
  echo "ls_vcc_drop_mv_$tag = $&hmax_mv"
  echo "ls_vee_rise_mv_$tag = $&lmax_mv"
  if dmax_ns > worst_delay
    let worst_delay = dmax_ns
  end
  if hmax_mv > worst_high
    let worst_high = hmax_mv
  end
  if lmax_mv > worst_low
    let worst_low = lmax_mv
  end
end
* ---- figures: the worst of the three supply settings -----------------------------------------------------------------
echo "ls_delay_ns = $&worst_delay"
echo "ls_vcc_drop_mv = $&worst_high"
echo "ls_vee_rise_mv = $&worst_low"
.endc
.end
