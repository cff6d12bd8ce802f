* ======================================================================================================================
* noise.sp: input-referred noise density at 10 MHz
* ======================================================================================================================
.include spice/elmva.sp
.include bench/fixture.inc

* ---- sources: maximum gain, high range, code 0 -----------------------------------------------------------------------
* Source and coupling noiseless; bias resistors and every device noisy. No KLU: it breaks .noise.
.param ccpl=100p
VCC    VCC     0 {vdd}
VDDD   VDDD    0 {vddd}
VEN    EN_S    0 {vddd}
VSP    SP      0 dc 0 ac 0.5
VSN    SN      0 dc 0 ac 0.5 180
VCTLS  VCTL_S  0 1.2
VRANGE RANGE_S 0 {vddd}
VTS    TS_S    0 0
VTM3   TM3_S   0 0
VTM2   TM2_S   0 0
VTM1   TM1_S   0 0
VTM0   TM0_S   0 0

.control
* ---- gain at 10 MHz, pin to pin --------------------------------------------------------------------------------------
ac lin 3 9e6 11e6
let g = abs((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac gpin find g at=10e6
set gpin = "$&gpin"
* ---- output noise at 9, 10 and 11 MHz: the middle point is 10 MHz exactly --------------------------------------------
* en_in_nv = output noise density of V(OUTP,OUTN) / |gain| at 10 MHz.
noise v(outp,outn) vsp lin 3 9e6 11e6
setplot noise1
let onoise_10m = onoise_spectrum[1]
let f_10m = frequency[1]
let noise_f_mhz = real(f_10m) / 1e6
echo "noise_f_mhz = $&noise_f_mhz"
let en_in_nv = onoise_10m / $gpin * 1e9
let gain_noise_db = db($gpin)
echo "en_in_nv = $&en_in_nv"
let out_noise_nv = onoise_10m * 1e9
echo "out_noise_nv = $&out_noise_nv"
.endc
.end
