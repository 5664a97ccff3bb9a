* char/bench/vaskel_buf_x2.sp -- the arc-check's independent bench of vaskel_buf_x2 (A -> X).
*
* What it is: a separately written SPICE deck, apart from the characteriser
* (char/characterise.py): its own sources, timing, instances and .meas
* statements.  char/arc_check.py wraps it with the corner's lines only
* (.lib of the models, .include of the extracted netlist, .temp, .options)
* and these parameters, all read from tech/vaskel.tcl:
*   vdd                 supply, V
*   slew_p load_p       the datasheets' point (input 20-80 % time, s; load, F)
*   slew_l load_l       a second point, fastest input and largest load
*   slew_h load_h       a third point, slowest input and largest load
*                       (where the output's transition is slowest: max_capacitance)
*   slew_m1 load_m1     two points between grid points of the tables, where
*   slew_m2 load_m2     the arc-check interpolates the tables
*   r_drive             ohm: the resistor through which the charge instance's
*                       input is driven
* and with the input sources, one subcircuit per point, vaskel_drive_<point>
* (out, ground): a PWL of the driver's waveform (the characterisation's,
* char drive_method), rising through 50 % at t_r and falling through 50 % at
* t_f, its 20-80 % time slew_<point>, which the wrapper writes from
* build/char/<corner>/drive.json.  The soft start of the slowest edge begins
* well before t_r (about 1.6 ns at the largest slew), so each half is measured
* from t_a, before t_r, to t_b, before t_f, and from t_b to t_c.
*   vth vlo vhi         delay threshold and slew thresholds, fractions of vdd
*   tmax                largest time step, s
* What it is not: a characteriser; it measures five points, not tables.
*
* Measurement names follow the OUTPUT's edge (rise_delay = X rising), as the
* Liberty's cell_rise does; for this buffer X rises on A's rise.
*
* ports: A VGND VNB VPB VPWR X
*
* Each switching instance has its own supply source, so that its supply
* energy can be integrated; the input crosses 50 % rising at t_r = 5 ns and
* falling at t_f = 15 ns; the halves are [t_a, t_b] and [t_b, t_c].
.param cq=1f
.param t_r=5n t_f=15n t_end=25n t_stop=26n t_a=3n t_b=13n t_c=23n

VSP sup_p 0 {vdd}
XVIP in_p vaskel_drive_p
XBP in_p 0 0 sup_p sup_p x_p vaskel_buf_x2
CXP x_p 0 {load_p}

VSL sup_l 0 {vdd}
XVIL in_l vaskel_drive_l
XBL in_l 0 0 sup_l sup_l x_l vaskel_buf_x2
CXL x_l 0 {load_l}

VSH sup_h 0 {vdd}
XVIH in_h vaskel_drive_h
XBH in_h 0 0 sup_h sup_h x_h vaskel_buf_x2
CXH x_h 0 {load_h}

VSM1 sup_m1 0 {vdd}
XVIM1 in_m1 vaskel_drive_m1
XBM1 in_m1 0 0 sup_m1 sup_m1 x_m1 vaskel_buf_x2
CXM1 x_m1 0 {load_m1}

VSM2 sup_m2 0 {vdd}
XVIM2 in_m2 vaskel_drive_m2
XBM2 in_m2 0 0 sup_m2 sup_m2 x_m2 vaskel_buf_x2
CXM2 x_m2 0 {load_m2}

* the input's charge: A driven through the resistor r_drive from a source with
* the point's ramp; F_Q copies the current of the ammeter V_MQ into C_Q, whose
* voltage is then the charge delivered since the start, over cq (R_QL only
* gives the node a DC path; its time constant is 1 s)
VSQ sup_q 0 {vdd}
XVIQ src_q vaskel_drive_p
V_MQ src_q drv_q 0
R_DQ drv_q in_q {r_drive}
XBQ in_q 0 0 sup_q sup_q x_q vaskel_buf_x2
CXQ x_q 0 {load_p}
F_Q 0 chg_q V_MQ 1
C_Q chg_q 0 {cq}
R_QL chg_q 0 1e15

* held at A = 0 and A = 1 for the whole run: leakage per input state
VSA0 sup_a0 0 {vdd}
XBA0 0 0 0 sup_a0 sup_a0 x_a0 vaskel_buf_x2
VSA1 sup_a1 0 {vdd}
XBA1 sup_a1 0 0 sup_a1 sup_a1 x_a1 vaskel_buf_x2

.tran 1p {t_stop} 0 {tmax}

* the point: delays (input 50 % to output 50 %) and output 20-80 % times;
* X rises after A rises and falls after A falls
.meas tran rise_delay_p TRIG v(in_p) VAL={vth*vdd} RISE=1 TARG v(x_p) VAL={vth*vdd} RISE=1
.meas tran fall_delay_p TRIG v(in_p) VAL={vth*vdd} FALL=1 TARG v(x_p) VAL={vth*vdd} FALL=1
.meas tran rise_slew_p  TRIG v(x_p) VAL={vlo*vdd} RISE=1 TARG v(x_p) VAL={vhi*vdd} RISE=1
.meas tran fall_slew_p  TRIG v(x_p) VAL={vhi*vdd} FALL=1 TARG v(x_p) VAL={vlo*vdd} FALL=1
* supply charge over each half (t_half long)
.meas tran t_half PARAM='t_b-t_a'
.meas tran qsup_inrise_p INTEG i(VSP) FROM={t_a} TO={t_b}
.meas tran qsup_infall_p INTEG i(VSP) FROM={t_b} TO={t_c}

* the second point
.meas tran rise_delay_l TRIG v(in_l) VAL={vth*vdd} RISE=1 TARG v(x_l) VAL={vth*vdd} RISE=1
.meas tran fall_delay_l TRIG v(in_l) VAL={vth*vdd} FALL=1 TARG v(x_l) VAL={vth*vdd} FALL=1
.meas tran rise_slew_l  TRIG v(x_l) VAL={vlo*vdd} RISE=1 TARG v(x_l) VAL={vhi*vdd} RISE=1
.meas tran fall_slew_l  TRIG v(x_l) VAL={vhi*vdd} FALL=1 TARG v(x_l) VAL={vlo*vdd} FALL=1

* the third point
.meas tran rise_delay_h TRIG v(in_h) VAL={vth*vdd} RISE=1 TARG v(x_h) VAL={vth*vdd} RISE=1
.meas tran fall_delay_h TRIG v(in_h) VAL={vth*vdd} FALL=1 TARG v(x_h) VAL={vth*vdd} FALL=1
.meas tran rise_slew_h  TRIG v(x_h) VAL={vlo*vdd} RISE=1 TARG v(x_h) VAL={vhi*vdd} RISE=1
.meas tran fall_slew_h  TRIG v(x_h) VAL={vhi*vdd} FALL=1 TARG v(x_h) VAL={vlo*vdd} FALL=1

* the two points between grid points
.meas tran rise_delay_m1 TRIG v(in_m1) VAL={vth*vdd} RISE=1 TARG v(x_m1) VAL={vth*vdd} RISE=1
.meas tran fall_delay_m1 TRIG v(in_m1) VAL={vth*vdd} FALL=1 TARG v(x_m1) VAL={vth*vdd} FALL=1
.meas tran rise_slew_m1  TRIG v(x_m1) VAL={vlo*vdd} RISE=1 TARG v(x_m1) VAL={vhi*vdd} RISE=1
.meas tran fall_slew_m1  TRIG v(x_m1) VAL={vhi*vdd} FALL=1 TARG v(x_m1) VAL={vlo*vdd} FALL=1
.meas tran rise_delay_m2 TRIG v(in_m2) VAL={vth*vdd} RISE=1 TARG v(x_m2) VAL={vth*vdd} RISE=1
.meas tran fall_delay_m2 TRIG v(in_m2) VAL={vth*vdd} FALL=1 TARG v(x_m2) VAL={vth*vdd} FALL=1
.meas tran rise_slew_m2  TRIG v(x_m2) VAL={vlo*vdd} RISE=1 TARG v(x_m2) VAL={vhi*vdd} RISE=1
.meas tran fall_slew_m2  TRIG v(x_m2) VAL={vhi*vdd} FALL=1 TARG v(x_m2) VAL={vlo*vdd} FALL=1

* the input's charge on its rise and on its fall: C_Q's voltage, read at t_a
* (before the rise), at t_b (the rise long settled, before the fall) and at t_c, times cq
.meas tran chg0 FIND v(chg_q) AT={t_a}
.meas tran chg1 FIND v(chg_q) AT={t_b}
.meas tran chg2 FIND v(chg_q) AT={t_c}
.meas tran qin_rise_r PARAM='(chg1-chg0)*cq'
.meas tran qin_fall_r PARAM='(chg2-chg1)*cq'

* which way X goes on each edge of A: its level just before and well after
.meas tran out_before_rise_p FIND v(x_p) AT={t_a}
.meas tran out_after_rise_p  FIND v(x_p) AT={t_b}
.meas tran out_after_fall_p  FIND v(x_p) AT={t_c}

* leakage supply currents, read at the end
.meas tran ileak_a0 FIND i(VSA0) AT={t_end}
.meas tran ileak_a1 FIND i(VSA1) AT={t_end}
