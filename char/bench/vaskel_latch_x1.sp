* char/bench/vaskel_latch_x1.sp -- the arc-check's independent bench of vaskel_latch_x1
* (D -> Q with CLK high; CLK -> Q, the opening edge; the latch's function; the
* clock pin's energy with Q unchanged; D's energy while opaque; pin charges;
* leakage per state).
*
* What it is: a separately written SPICE deck, apart from the characteriser
* (char/characterise.py): its own sources, timing, instances and .meas
* statements.  char/arc_check.py wraps it with the corner's lines only
* (.lib of the models, .include of the extracted netlist, .temp, .options),
* the parameters of the numbers (vdd, slew_<pt> and load_<pt> of the points
* p, l, h, m1, m2, r_drive, vth, vlo, vhi, tmax; see vaskel_inv_x1.sp) and
* the input sources vaskel_drive_<pt> (out): the driver's waveform rising
* through 50 % at t_r and falling through 50 % at t_f, its 20-80 % time
* slew_<pt>.
* No initial condition is set on any node: where the latch must hold a value
* before an edge, the bench writes it (the held leakage states excepted, which
* a .nodeset chooses, below), by a pulse of CLK at the start (a
* series source PRE* adds VDD to the drive's low level until 1 ns, so the
* operating point is taken with the latch transparent) and, where needed, a
* D set before CLK falls.
* What it is not: a characteriser; it measures five points, not tables.
*
* ports: CLK D VGND VNB VPB VPWR Q
*
* Halves: [t_a, t_b] holds the drive's rise (50 % at t_r), [t_b, t_c] its fall.
.param cq=1f
* KLU, the sparse solver: on the extracted latch at tt this bench took 109 s with
* it, and more than 30 minutes of one core without; and Gear integration: with
* the trapezoidal rule the run stopped at ss on a time step too small (2.5e-24 s
* at 14.9978 ns, on the supply of the resistor-driven D instance), with Gear it
* ran in 113 s, its D -> Q and CLK -> Q delays at the datasheets' point within
* 0.03 ps of the characterisation's (runs of 2026-12-18 on the trees of commits
* 5404beb and fa22cd0, by hand, not a make target).  Neither changes what a
* measurement is.
.options klu method=gear
.param t_r=5n t_f=15n t_end=25n t_stop=26n t_a=3n t_b=13n t_c=23n
.param t_pre=1n t_pre2=1.05n

* ---- D -> Q, CLK held high: D is the drive; Q follows it
VPDP vpdp 0 {vdd}
XVDP ddp vaskel_drive_p
XDP vpdp ddp 0 0 vpdp vpdp qdp vaskel_latch_x1
CDP qdp 0 {load_p}
VPDL vpdl 0 {vdd}
XVDL ddl vaskel_drive_l
XDL vpdl ddl 0 0 vpdl vpdl qdl vaskel_latch_x1
CDL qdl 0 {load_l}
VPDH vpdh 0 {vdd}
XVDH ddh vaskel_drive_h
XDH vpdh ddh 0 0 vpdh vpdh qdh vaskel_latch_x1
CDH qdh 0 {load_h}
VPDM1 vpdm1 0 {vdd}
XVDM1 ddm1 vaskel_drive_m1
XDM1 vpdm1 ddm1 0 0 vpdm1 vpdm1 qdm1 vaskel_latch_x1
CDM1 qdm1 0 {load_m1}
VPDM2 vpdm2 0 {vdd}
XVDM2 ddm2 vaskel_drive_m2
XDM2 vpdm2 ddm2 0 0 vpdm2 vpdm2 qdm2 vaskel_latch_x1
CDM2 qdm2 0 {load_m2}

* ---- CLK -> Q, the opening edge.  CLK = the drive plus VPRE (VDD until t_pre):
* the operating point is taken transparent with D low (Q low); CLK then falls
* (the latch holds Q low), D rises at 2 ns, and the drive's rise at t_r opens
* the latch: Q rises (XCR).  XCF: D high at the start (Q high stored), falls
* at 2 ns; Q falls on the rise at t_r.  The drive's fall at t_f closes it.
VPCRP vpcrp 0 {vdd}
XVCRP gcrp vaskel_drive_p
VPRECRP ccrp gcrp PWL(0 {vdd} {t_pre} {vdd} {t_pre2} 0)
VDCRP dcrp 0 PWL(0 0 2n 0 2.05n {vdd})
XCRP ccrp dcrp 0 0 vpcrp vpcrp qcrp vaskel_latch_x1
CCRP qcrp 0 {load_p}
VPCFP vpcfp 0 {vdd}
XVCFP gcfp vaskel_drive_p
VPRECFP ccfp gcfp PWL(0 {vdd} {t_pre} {vdd} {t_pre2} 0)
VDCFP dcfp 0 PWL(0 {vdd} 2n {vdd} 2.05n 0)
XCFP ccfp dcfp 0 0 vpcfp vpcfp qcfp vaskel_latch_x1
CCFP qcfp 0 {load_p}
VPCRL vpcrl 0 {vdd}
XVCRL gcrl vaskel_drive_l
VPRECRL ccrl gcrl PWL(0 {vdd} {t_pre} {vdd} {t_pre2} 0)
VDCRL dcrl 0 PWL(0 0 2n 0 2.05n {vdd})
XCRL ccrl dcrl 0 0 vpcrl vpcrl qcrl vaskel_latch_x1
CCRL qcrl 0 {load_l}
VPCFL vpcfl 0 {vdd}
XVCFL gcfl vaskel_drive_l
VPRECFL ccfl gcfl PWL(0 {vdd} {t_pre} {vdd} {t_pre2} 0)
VDCFL dcfl 0 PWL(0 {vdd} 2n {vdd} 2.05n 0)
XCFL ccfl dcfl 0 0 vpcfl vpcfl qcfl vaskel_latch_x1
CCFL qcfl 0 {load_l}
VPCRH vpcrh 0 {vdd}
XVCRH gcrh vaskel_drive_h
VPRECRH ccrh gcrh PWL(0 {vdd} {t_pre} {vdd} {t_pre2} 0)
VDCRH dcrh 0 PWL(0 0 2n 0 2.05n {vdd})
XCRH ccrh dcrh 0 0 vpcrh vpcrh qcrh vaskel_latch_x1
CCRH qcrh 0 {load_h}
VPCFH vpcfh 0 {vdd}
XVCFH gcfh vaskel_drive_h
VPRECFH ccfh gcfh PWL(0 {vdd} {t_pre} {vdd} {t_pre2} 0)
VDCFH dcfh 0 PWL(0 {vdd} 2n {vdd} 2.05n 0)
XCFH ccfh dcfh 0 0 vpcfh vpcfh qcfh vaskel_latch_x1
CCFH qcfh 0 {load_h}
VPCRM1 vpcrm1 0 {vdd}
XVCRM1 gcrm1 vaskel_drive_m1
VPRECRM1 ccrm1 gcrm1 PWL(0 {vdd} {t_pre} {vdd} {t_pre2} 0)
VDCRM1 dcrm1 0 PWL(0 0 2n 0 2.05n {vdd})
XCRM1 ccrm1 dcrm1 0 0 vpcrm1 vpcrm1 qcrm1 vaskel_latch_x1
CCRM1 qcrm1 0 {load_m1}
VPCFM1 vpcfm1 0 {vdd}
XVCFM1 gcfm1 vaskel_drive_m1
VPRECFM1 ccfm1 gcfm1 PWL(0 {vdd} {t_pre} {vdd} {t_pre2} 0)
VDCFM1 dcfm1 0 PWL(0 {vdd} 2n {vdd} 2.05n 0)
XCFM1 ccfm1 dcfm1 0 0 vpcfm1 vpcfm1 qcfm1 vaskel_latch_x1
CCFM1 qcfm1 0 {load_m1}
VPCRM2 vpcrm2 0 {vdd}
XVCRM2 gcrm2 vaskel_drive_m2
VPRECRM2 ccrm2 gcrm2 PWL(0 {vdd} {t_pre} {vdd} {t_pre2} 0)
VDCRM2 dcrm2 0 PWL(0 0 2n 0 2.05n {vdd})
XCRM2 ccrm2 dcrm2 0 0 vpcrm2 vpcrm2 qcrm2 vaskel_latch_x1
CCRM2 qcrm2 0 {load_m2}
VPCFM2 vpcfm2 0 {vdd}
XVCFM2 gcfm2 vaskel_drive_m2
VPRECFM2 ccfm2 gcfm2 PWL(0 {vdd} {t_pre} {vdd} {t_pre2} 0)
VDCFM2 dcfm2 0 PWL(0 {vdd} 2n {vdd} 2.05n 0)
XCFM2 ccfm2 dcfm2 0 0 vpcfm2 vpcfm2 qcfm2 vaskel_latch_x1
CCFM2 qcfm2 0 {load_m2}

* ---- the clock pin's energy with Q unchanged (its own instances): D tied to
* 0 (XK0) or to VDD (XK1), so Q = D throughout; CLK = VPRE then the drive, at
* the datasheets' slew (p) and the largest (h), loaded as the datasheets say
VPK0P vpk0p 0 {vdd}
XVK0P gk0p vaskel_drive_p
VPREK0P ck0p gk0p PWL(0 {vdd} {t_pre} {vdd} {t_pre2} 0)
XK0P ck0p 0 0 0 vpk0p vpk0p qk0p vaskel_latch_x1
CK0P qk0p 0 {load_p}
VPK1P vpk1p 0 {vdd}
XVK1P gk1p vaskel_drive_p
VPREK1P ck1p gk1p PWL(0 {vdd} {t_pre} {vdd} {t_pre2} 0)
XK1P ck1p vpk1p 0 0 vpk1p vpk1p qk1p vaskel_latch_x1
CK1P qk1p 0 {load_p}
VPK0H vpk0h 0 {vdd}
XVK0H gk0h vaskel_drive_h
VPREK0H ck0h gk0h PWL(0 {vdd} {t_pre} {vdd} {t_pre2} 0)
XK0H ck0h 0 0 0 vpk0h vpk0h qk0h vaskel_latch_x1
CK0H qk0h 0 {load_p}
VPK1H vpk1h 0 {vdd}
XVK1H gk1h vaskel_drive_h
VPREK1H ck1h gk1h PWL(0 {vdd} {t_pre} {vdd} {t_pre2} 0)
XK1H ck1h vpk1h 0 0 vpk1h vpk1h qk1h vaskel_latch_x1
CK1H qk1h 0 {load_p}

* ---- D while the latch is opaque, at the datasheets' point: XU0, CLK high
* until t_pre (Q low with D low), D = the drive: its rise at t_r with Q low
* held.  XU1, CLK high until 8 ns: D's rise at t_r writes Q high, CLK falls,
* D's fall at t_f with Q high held.
VPU0 vpu0 0 {vdd}
VCU0 cu0 0 PWL(0 {vdd} {t_pre} {vdd} {t_pre2} 0)
XVU0 du0 vaskel_drive_p
XU0 cu0 du0 0 0 vpu0 vpu0 qu0 vaskel_latch_x1
CU0 qu0 0 {load_p}
VPU1 vpu1 0 {vdd}
VCU1 cu1 0 PWL(0 {vdd} 8n {vdd} 8.05n 0)
XVU1 du1 vaskel_drive_p
XU1 cu1 du1 0 0 vpu1 vpu1 qu1 vaskel_latch_x1
CU1 qu1 0 {load_p}

* ---- the pins' charge at the datasheets' point: each pin driven through the
* resistor r_drive from the drive; FQ* copies the current of the ammeter VMQ*
* into CQ*, whose voltage is the charge delivered since the start over cq
* (RQ* only gives the node a DC path).  D with CLK held high (Q follows); CLK
* (after PRE) with D tied low (QK0) or high (QK1), Q unchanged.
VPQD vpqd 0 {vdd}
XVQD sqd vaskel_drive_p
VMQD sqd rqd 0
RDQD rqd aqd {r_drive}
XQD vpqd aqd 0 0 vpqd vpqd yqd vaskel_latch_x1
CYQD yqd 0 {load_p}
FQD 0 qqd VMQD 1
CQD qqd 0 {cq}
RQD qqd 0 1e15
VPQK0 vpqk0 0 {vdd}
XVQK0 gqk0 vaskel_drive_p
VPREQK0 sqk0 gqk0 PWL(0 {vdd} {t_pre} {vdd} {t_pre2} 0)
VMQK0 sqk0 rqk0 0
RDQK0 rqk0 aqk0 {r_drive}
XQK0 aqk0 0 0 0 vpqk0 vpqk0 yqk0 vaskel_latch_x1
CYQK0 yqk0 0 {load_p}
FQK0 0 qqk0 VMQK0 1
CQK0 qqk0 0 {cq}
RQK0 qqk0 0 1e15
VPQK1 vpqk1 0 {vdd}
XVQK1 gqk1 vaskel_drive_p
VPREQK1 sqk1 gqk1 PWL(0 {vdd} {t_pre} {vdd} {t_pre2} 0)
VMQK1 sqk1 rqk1 0
RDQK1 rqk1 aqk1 {r_drive}
XQK1 aqk1 vpqk1 0 0 vpqk1 vpqk1 yqk1 vaskel_latch_x1
CYQK1 yqk1 0 {load_p}
FQK1 0 qqk1 VMQK1 1
CQK1 qqk1 0 {cq}
RQK1 qqk1 0 1e15

* ---- the latch's function, with ideal edges of its own: CLK high until 10 ns,
* low until 22 ns, then high; D rises at 3 ns and falls at 6 ns (CLK high: Q
* must follow), rises at 13, falls at 16 and rises at 19 ns (CLK low: Q must
* hold), and is high when CLK rises at 22 ns (Q must take it then)
VPF vpf 0 {vdd}
VCF cf 0 PWL(0 {vdd} 10n {vdd} 10.05n 0 22n 0 22.05n {vdd})
VDF df 0 PWL(0 0 3n 0 3.05n {vdd} 6n {vdd} 6.05n 0 13n 0 13.05n {vdd} 16n {vdd} 16.05n 0 19n 0 19.05n {vdd})
XF cf df 0 0 vpf vpf qf vaskel_latch_x1
CF qf 0 {load_p}

* ---- held states for leakage, read at t_end: D, CLK, Q; D and CLK tied to
* the instance's supply or to ground throughout.  With CLK low the state is
* chosen by a .nodeset on the labelled nodes y (= Q) and X (a guess for the
* operating point, released after it; Q's level is read back at t_end, q_*;
* a .nodeset on Q alone chose nothing): written by a pulse of CLK instead,
* the feedback's stack node, which floats while CLK is high, was still
* settling at t_end and drew about 1 nW more (a run of 2026-12-18, by hand)
VSd0clk0q0 vsd0clk0q0 0 {vdd}
XSd0clk0q0 0 0 0 0 vsd0clk0q0 vsd0clk0q0 ysd0clk0q0 vaskel_latch_x1
.nodeset v(xsd0clk0q0.y)={0} v(xsd0clk0q0.X)={vdd}
VSd0clk0q1 vsd0clk0q1 0 {vdd}
XSd0clk0q1 0 0 0 0 vsd0clk0q1 vsd0clk0q1 ysd0clk0q1 vaskel_latch_x1
.nodeset v(xsd0clk0q1.y)={vdd} v(xsd0clk0q1.X)={0}
VSd0clk1q0 vsd0clk1q0 0 {vdd}
XSd0clk1q0 vsd0clk1q0 0 0 0 vsd0clk1q0 vsd0clk1q0 ysd0clk1q0 vaskel_latch_x1
VSd1clk0q0 vsd1clk0q0 0 {vdd}
XSd1clk0q0 0 vsd1clk0q0 0 0 vsd1clk0q0 vsd1clk0q0 ysd1clk0q0 vaskel_latch_x1
.nodeset v(xsd1clk0q0.y)={0} v(xsd1clk0q0.X)={vdd}
VSd1clk0q1 vsd1clk0q1 0 {vdd}
XSd1clk0q1 0 vsd1clk0q1 0 0 vsd1clk0q1 vsd1clk0q1 ysd1clk0q1 vaskel_latch_x1
.nodeset v(xsd1clk0q1.y)={vdd} v(xsd1clk0q1.X)={0}
VSd1clk1q1 vsd1clk1q1 0 {vdd}
XSd1clk1q1 vsd1clk1q1 vsd1clk1q1 0 0 vsd1clk1q1 vsd1clk1q1 ysd1clk1q1 vaskel_latch_x1

.tran 1p {t_stop} 0 {tmax}

* point p: D -> Q (output edges named by Q's edge)
.meas tran dq_rise_delay_p TRIG v(ddp) VAL={vth*vdd} RISE=1 TARG v(qdp) VAL={vth*vdd} RISE=1
.meas tran dq_fall_delay_p TRIG v(ddp) VAL={vth*vdd} FALL=1 TARG v(qdp) VAL={vth*vdd} FALL=1
.meas tran dq_rise_slew_p  TRIG v(qdp) VAL={vlo*vdd} RISE=1 TARG v(qdp) VAL={vhi*vdd} RISE=1
.meas tran dq_fall_slew_p  TRIG v(qdp) VAL={vhi*vdd} FALL=1 TARG v(qdp) VAL={vlo*vdd} FALL=1
* point p: CLK -> Q on CLK's rise at t_r (its crossing after t_a: VPRE's fall is before it)
.meas tran cq_rise_delay_p TRIG v(ccrp) VAL={vth*vdd} RISE=1 TD={t_a} TARG v(qcrp) VAL={vth*vdd} RISE=1 TD={t_a}
.meas tran cq_fall_delay_p TRIG v(ccfp) VAL={vth*vdd} RISE=1 TD={t_a} TARG v(qcfp) VAL={vth*vdd} FALL=1 TD={t_a}
.meas tran cq_rise_slew_p  TRIG v(qcrp) VAL={vlo*vdd} RISE=1 TD={t_a} TARG v(qcrp) VAL={vhi*vdd} RISE=1 TD={t_a}
.meas tran cq_fall_slew_p  TRIG v(qcfp) VAL={vhi*vdd} FALL=1 TD={t_a} TARG v(qcfp) VAL={vlo*vdd} FALL=1 TD={t_a}
* point l: D -> Q (output edges named by Q's edge)
.meas tran dq_rise_delay_l TRIG v(ddl) VAL={vth*vdd} RISE=1 TARG v(qdl) VAL={vth*vdd} RISE=1
.meas tran dq_fall_delay_l TRIG v(ddl) VAL={vth*vdd} FALL=1 TARG v(qdl) VAL={vth*vdd} FALL=1
.meas tran dq_rise_slew_l  TRIG v(qdl) VAL={vlo*vdd} RISE=1 TARG v(qdl) VAL={vhi*vdd} RISE=1
.meas tran dq_fall_slew_l  TRIG v(qdl) VAL={vhi*vdd} FALL=1 TARG v(qdl) VAL={vlo*vdd} FALL=1
* point l: CLK -> Q on CLK's rise at t_r (its crossing after t_a: VPRE's fall is before it)
.meas tran cq_rise_delay_l TRIG v(ccrl) VAL={vth*vdd} RISE=1 TD={t_a} TARG v(qcrl) VAL={vth*vdd} RISE=1 TD={t_a}
.meas tran cq_fall_delay_l TRIG v(ccfl) VAL={vth*vdd} RISE=1 TD={t_a} TARG v(qcfl) VAL={vth*vdd} FALL=1 TD={t_a}
.meas tran cq_rise_slew_l  TRIG v(qcrl) VAL={vlo*vdd} RISE=1 TD={t_a} TARG v(qcrl) VAL={vhi*vdd} RISE=1 TD={t_a}
.meas tran cq_fall_slew_l  TRIG v(qcfl) VAL={vhi*vdd} FALL=1 TD={t_a} TARG v(qcfl) VAL={vlo*vdd} FALL=1 TD={t_a}
* point h: D -> Q (output edges named by Q's edge)
.meas tran dq_rise_delay_h TRIG v(ddh) VAL={vth*vdd} RISE=1 TARG v(qdh) VAL={vth*vdd} RISE=1
.meas tran dq_fall_delay_h TRIG v(ddh) VAL={vth*vdd} FALL=1 TARG v(qdh) VAL={vth*vdd} FALL=1
.meas tran dq_rise_slew_h  TRIG v(qdh) VAL={vlo*vdd} RISE=1 TARG v(qdh) VAL={vhi*vdd} RISE=1
.meas tran dq_fall_slew_h  TRIG v(qdh) VAL={vhi*vdd} FALL=1 TARG v(qdh) VAL={vlo*vdd} FALL=1
* point h: CLK -> Q on CLK's rise at t_r (its crossing after t_a: VPRE's fall is before it)
.meas tran cq_rise_delay_h TRIG v(ccrh) VAL={vth*vdd} RISE=1 TD={t_a} TARG v(qcrh) VAL={vth*vdd} RISE=1 TD={t_a}
.meas tran cq_fall_delay_h TRIG v(ccfh) VAL={vth*vdd} RISE=1 TD={t_a} TARG v(qcfh) VAL={vth*vdd} FALL=1 TD={t_a}
.meas tran cq_rise_slew_h  TRIG v(qcrh) VAL={vlo*vdd} RISE=1 TD={t_a} TARG v(qcrh) VAL={vhi*vdd} RISE=1 TD={t_a}
.meas tran cq_fall_slew_h  TRIG v(qcfh) VAL={vhi*vdd} FALL=1 TD={t_a} TARG v(qcfh) VAL={vlo*vdd} FALL=1 TD={t_a}
* point m1: D -> Q (output edges named by Q's edge)
.meas tran dq_rise_delay_m1 TRIG v(ddm1) VAL={vth*vdd} RISE=1 TARG v(qdm1) VAL={vth*vdd} RISE=1
.meas tran dq_fall_delay_m1 TRIG v(ddm1) VAL={vth*vdd} FALL=1 TARG v(qdm1) VAL={vth*vdd} FALL=1
.meas tran dq_rise_slew_m1  TRIG v(qdm1) VAL={vlo*vdd} RISE=1 TARG v(qdm1) VAL={vhi*vdd} RISE=1
.meas tran dq_fall_slew_m1  TRIG v(qdm1) VAL={vhi*vdd} FALL=1 TARG v(qdm1) VAL={vlo*vdd} FALL=1
* point m1: CLK -> Q on CLK's rise at t_r (its crossing after t_a: VPRE's fall is before it)
.meas tran cq_rise_delay_m1 TRIG v(ccrm1) VAL={vth*vdd} RISE=1 TD={t_a} TARG v(qcrm1) VAL={vth*vdd} RISE=1 TD={t_a}
.meas tran cq_fall_delay_m1 TRIG v(ccfm1) VAL={vth*vdd} RISE=1 TD={t_a} TARG v(qcfm1) VAL={vth*vdd} FALL=1 TD={t_a}
.meas tran cq_rise_slew_m1  TRIG v(qcrm1) VAL={vlo*vdd} RISE=1 TD={t_a} TARG v(qcrm1) VAL={vhi*vdd} RISE=1 TD={t_a}
.meas tran cq_fall_slew_m1  TRIG v(qcfm1) VAL={vhi*vdd} FALL=1 TD={t_a} TARG v(qcfm1) VAL={vlo*vdd} FALL=1 TD={t_a}
* point m2: D -> Q (output edges named by Q's edge)
.meas tran dq_rise_delay_m2 TRIG v(ddm2) VAL={vth*vdd} RISE=1 TARG v(qdm2) VAL={vth*vdd} RISE=1
.meas tran dq_fall_delay_m2 TRIG v(ddm2) VAL={vth*vdd} FALL=1 TARG v(qdm2) VAL={vth*vdd} FALL=1
.meas tran dq_rise_slew_m2  TRIG v(qdm2) VAL={vlo*vdd} RISE=1 TARG v(qdm2) VAL={vhi*vdd} RISE=1
.meas tran dq_fall_slew_m2  TRIG v(qdm2) VAL={vhi*vdd} FALL=1 TARG v(qdm2) VAL={vlo*vdd} FALL=1
* point m2: CLK -> Q on CLK's rise at t_r (its crossing after t_a: VPRE's fall is before it)
.meas tran cq_rise_delay_m2 TRIG v(ccrm2) VAL={vth*vdd} RISE=1 TD={t_a} TARG v(qcrm2) VAL={vth*vdd} RISE=1 TD={t_a}
.meas tran cq_fall_delay_m2 TRIG v(ccfm2) VAL={vth*vdd} RISE=1 TD={t_a} TARG v(qcfm2) VAL={vth*vdd} FALL=1 TD={t_a}
.meas tran cq_rise_slew_m2  TRIG v(qcrm2) VAL={vlo*vdd} RISE=1 TD={t_a} TARG v(qcrm2) VAL={vhi*vdd} RISE=1 TD={t_a}
.meas tran cq_fall_slew_m2  TRIG v(qcfm2) VAL={vhi*vdd} FALL=1 TD={t_a} TARG v(qcfm2) VAL={vlo*vdd} FALL=1 TD={t_a}
* which way Q goes: before CLK's rise (t_a), after it (t_b), after CLK's fall (t_c)
.meas tran cr_q_before FIND v(qcrp) AT={t_a}
.meas tran cr_q_after_rise FIND v(qcrp) AT={t_b}
.meas tran cr_q_after_fall FIND v(qcrp) AT={t_c}
.meas tran cf_q_before FIND v(qcfp) AT={t_a}
.meas tran cf_q_after_rise FIND v(qcfp) AT={t_b}
.meas tran cf_q_after_fall FIND v(qcfp) AT={t_c}
.meas tran dq_q_before FIND v(qdp) AT={t_a}
.meas tran dq_q_after_rise FIND v(qdp) AT={t_b}
.meas tran dq_q_after_fall FIND v(qdp) AT={t_c}
* supply charge over each half (t_half long)
.meas tran t_half PARAM='t_b-t_a'
.meas tran qsup_dq_inrise_p INTEG i(VPDP) FROM={t_a} TO={t_b}
.meas tran qsup_dq_infall_p INTEG i(VPDP) FROM={t_b} TO={t_c}
.meas tran qsup_cr_p INTEG i(VPCRP) FROM={t_a} TO={t_b}
.meas tran qsup_cf_p INTEG i(VPCFP) FROM={t_a} TO={t_b}
.meas tran qsup_k0_rise_p INTEG i(VPK0P) FROM={t_a} TO={t_b}
.meas tran qsup_k0_fall_p INTEG i(VPK0P) FROM={t_b} TO={t_c}
.meas tran k0_q_p_a FIND v(qk0p) AT={t_a}
.meas tran k0_q_p_b FIND v(qk0p) AT={t_b}
.meas tran k0_q_p_c FIND v(qk0p) AT={t_c}
.meas tran qsup_k1_rise_p INTEG i(VPK1P) FROM={t_a} TO={t_b}
.meas tran qsup_k1_fall_p INTEG i(VPK1P) FROM={t_b} TO={t_c}
.meas tran k1_q_p_a FIND v(qk1p) AT={t_a}
.meas tran k1_q_p_b FIND v(qk1p) AT={t_b}
.meas tran k1_q_p_c FIND v(qk1p) AT={t_c}
.meas tran qsup_k0_rise_h INTEG i(VPK0H) FROM={t_a} TO={t_b}
.meas tran qsup_k0_fall_h INTEG i(VPK0H) FROM={t_b} TO={t_c}
.meas tran k0_q_h_a FIND v(qk0h) AT={t_a}
.meas tran k0_q_h_b FIND v(qk0h) AT={t_b}
.meas tran k0_q_h_c FIND v(qk0h) AT={t_c}
.meas tran qsup_k1_rise_h INTEG i(VPK1H) FROM={t_a} TO={t_b}
.meas tran qsup_k1_fall_h INTEG i(VPK1H) FROM={t_b} TO={t_c}
.meas tran k1_q_h_a FIND v(qk1h) AT={t_a}
.meas tran k1_q_h_b FIND v(qk1h) AT={t_b}
.meas tran k1_q_h_c FIND v(qk1h) AT={t_c}
.meas tran qsup_u0_rise INTEG i(VPU0) FROM={t_a} TO={t_b}
.meas tran qsup_u1_fall INTEG i(VPU1) FROM={t_b} TO={t_c}
.meas tran u0_q_b FIND v(qu0) AT={t_b}
.meas tran u1_q_c FIND v(qu1) AT={t_c}
* the pins' charge on each edge: CQ*'s voltage at t_a, t_b and t_c, times cq
.meas tran qqd0 FIND v(qqd) AT={t_a}
.meas tran qqd1 FIND v(qqd) AT={t_b}
.meas tran qqd2 FIND v(qqd) AT={t_c}
.meas tran qin_d_rise_r PARAM='(qqd1-qqd0)*cq'
.meas tran qin_d_fall_r PARAM='(qqd2-qqd1)*cq'
.meas tran qqk00 FIND v(qqk0) AT={t_a}
.meas tran qqk01 FIND v(qqk0) AT={t_b}
.meas tran qqk02 FIND v(qqk0) AT={t_c}
.meas tran qqk10 FIND v(qqk1) AT={t_a}
.meas tran qqk11 FIND v(qqk1) AT={t_b}
.meas tran qqk12 FIND v(qqk1) AT={t_c}
.meas tran qin_clk0_rise_r PARAM='(qqk01-qqk00)*cq'
.meas tran qin_clk0_fall_r PARAM='(qqk02-qqk01)*cq'
.meas tran qin_clk1_rise_r PARAM='(qqk11-qqk10)*cq'
.meas tran qin_clk1_fall_r PARAM='(qqk12-qqk11)*cq'
* the function: Q's level at the times of the sequence
.meas tran f_q_a FIND v(qf) AT=2.9n
.meas tran f_q_b FIND v(qf) AT=5.9n
.meas tran f_q_c FIND v(qf) AT=9.9n
.meas tran f_q_d FIND v(qf) AT=15.9n
.meas tran f_q_e FIND v(qf) AT=18.9n
.meas tran f_q_f FIND v(qf) AT=21.9n
.meas tran f_q_g FIND v(qf) AT=25n
* leakage supply currents, read at the end
.meas tran ileak_d0clk0q0 FIND i(VSd0clk0q0) AT={t_end}
.meas tran q_d0clk0q0 FIND v(ysd0clk0q0) AT={t_end}
.meas tran ileak_d0clk0q1 FIND i(VSd0clk0q1) AT={t_end}
.meas tran q_d0clk0q1 FIND v(ysd0clk0q1) AT={t_end}
.meas tran ileak_d0clk1q0 FIND i(VSd0clk1q0) AT={t_end}
.meas tran q_d0clk1q0 FIND v(ysd0clk1q0) AT={t_end}
.meas tran ileak_d1clk0q0 FIND i(VSd1clk0q0) AT={t_end}
.meas tran q_d1clk0q0 FIND v(ysd1clk0q0) AT={t_end}
.meas tran ileak_d1clk0q1 FIND i(VSd1clk0q1) AT={t_end}
.meas tran q_d1clk0q1 FIND v(ysd1clk0q1) AT={t_end}
.meas tran ileak_d1clk1q1 FIND i(VSd1clk1q1) AT={t_end}
.meas tran q_d1clk1q1 FIND v(ysd1clk1q1) AT={t_end}
