.subckt pll REF B0 B1 B2 B3 EN_BIAS EN_VCO EN_CP HOLD RSTN M0 M1 M2 M3 A0 A1 A2 MSEL0 MSEL1
+ LI0 LIB0 LQ0 LQB0 LI1 LIB1 LQ1 LQB1 LI2 LIB2 LQ2 LQB2 LI3 LIB3 LQ3 LQB3
+ TESTP TESTN FB8 CLK62 VCTRL
+ VDD_BIAS VDD_PFD VDD_CP VDD_VCO VDD_VCOBUF VDD_PRE VDD_CNT VDD_REF VDD_QDIV VDD_LANE VDD_MON VDD_SERVO VSS

* REFERENCE PATH
xrefdiv REF CLK62 VDD_REF VSS refdiv
xpfd REF FB UP UPB DN DNB VDD_PFD VSS pfd

* PUMP AND FILTER
xbias VDD_BIAS VSS EN_BIAS IBCP IBVCO bias
xcp UP UPB DN DNB IBCP EN_CP HOLD VCP VDD_CP VSS cp
xlpf VCP VCTRL VSS lpf

* OSCILLATOR
xvco OUTP OUTN VCTRL B0 B1 B2 B3 IBVCO EN_VCO VDD_VCO VSS vco
xcoil OUTP OUTN VSS coil
xvcobuf OUTP OUTN CORP CORN CKP CKN CKPRE VDD_VCOBUF VSS vcobuf

* FEEDBACK DIVIDER
xprescaler CKPRE MC PRE VDD_PRE VSS prescaler
xcounters PRE MC FB FB8 M0 M1 M2 M3 A0 A1 A2 RSTN VDD_CNT VSS counters

* CLOCK OUTPUTS
xclkgen CKP CKN EN_VCO CORP CORN LI0 LIB0 LQ0 LQB0 LI1 LIB1 LQ1 LQB1 LI2 LIB2 LQ2 LQB2 LI3 LIB3 LQ3 LQB3
+ MSEL0 MSEL1 TESTP TESTN VDD_QDIV VDD_LANE VDD_MON VDD_SERVO VSS clkgen

* ESTIMATED WIRING
* Routes are taken at 0.15 fF/um over the floorplan distances until the blocks are drawn.
cwire_ref REF VSS 6f $ 40 um to pfd and refdiv
cwire_up UP VSS 3f $ 20 um pfd to cp
cwire_upb UPB VSS 3f
cwire_dn DN VSS 3f
cwire_dnb DNB VSS 3f
cwire_vcp VCP VSS 5f $ 30 um cp to lpf
cwire_vctrl VCTRL VSS 8f $ 50 um lpf to vco, counted in C3
cwire_ibcp IBCP VSS 15f $ 100 um bias to cp
cwire_ibvco IBVCO VSS 15f $ 100 um bias to vco
cwire_outp OUTP VSS 5f $ 30 um tank to coil and vcobuf
cwire_outn OUTN VSS 5f
cwire_ckp CKP VSS 5f $ 30 um vcobuf to qdiv
cwire_ckn CKN VSS 5f
cwire_ckpre CKPRE VSS 3f $ 20 um vcobuf to prescaler
cwire_corp CORP VSS 15f $ 100 um servo to vcobuf
cwire_corn CORN VSS 15f
cwire_pre PRE VSS 2f $ 15 um prescaler to counters
cwire_mc MC VSS 2f
cwire_fb FB VSS 8f $ 50 um counters to pfd
.ends pll
