* ==================================================================================================================
* serial_port.inc: trim register in the bench, Icarus through d_cosim
* ==================================================================================================================
* With bench/fixture.inc: the deck defines the serial sources SCLK_S, SDI_S, SEN_S, RST_N_S; the corner sets
* vddd. The register's outputs drive TS_S and TM3_S..TM0_S, which the fixture's 50 ohm take to the pins.

* ---- Serial pins: 50 ohm drivers, loaded by the register's inputs ------------------------------------------------
RSCLK   SCLK_S   SCLK    50
RSDI    SDI_S    SDI     50
RSEN    SEN_S    SEN     50
RRSTN   RST_N_S  RST_N   50
CSCLK   SCLK     0       20f     ; input buffer and its wire (estimated)
CSDI    SDI      0       20f
CSEN    SEN      0       20f
CRSTN   RST_N    0       20f

* ---- Input side: one threshold at VDDD/2 ------------------------------------------------------------------------
ASERIN  [RST_N SCLK SEN SDI] [RST_N_D SCLK_D SEN_D SDI_D] serial_in
.model serial_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p

* ---- The register: rtl/elmva_trim.sv compiled by `make cosim` ------------------------------------------------------
* delay: SCLK to TS/TM, within the kit Liberty's sg13g2_dfrbp_1 clock-to-Q (0.13 to 1.6 ns over corners and loads)
ATRIM   [RST_N_D SCLK_D SEN_D SDI_D] [SDO_D TS_D TM3_D TM2_D TM1_D TM0_D] elmva_trim_vvp
.model elmva_trim_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/elmva_trim.vvp"] delay=1n

* ---- Output side: 0 / VDDD with 200 ps edges --------------------------------------------------------------------
ATRIMO  [SDO_D TS_D TM3_D TM2_D TM1_D TM0_D] [SDO_S TS_S TM3_S TM2_S TM1_S TM0_S] trim_out
.model trim_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=200p t_fall=200p
RSDO    SDO_S    SDO     50
CSDO    SDO      0       1p      ; the reader of SDO (estimated)
