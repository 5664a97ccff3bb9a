* char/bench/vaskel_inv_x1.sp -- the arc-check's independent bench of vaskel_inv_x1 (A -> Y).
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
* ports: A VGND VNB VPB VPWR Y
*
* Each switching instance has its own supply source, so that its supply
* energy can be integrated; the input crosses 50 % rising at t_r = 5 ns and
* falling at t_f = 15 ns; the halves are [t_a, t_b] and [t_b, t_c].
.param cq=1f
.param t_r=5n t_f=15n t_end=25n t_stop=26n t_a=3n t_b=13n t_c=23n

VPP vpp 0 {vdd}
XVAP ap vaskel_drive_p
XP ap 0 0 vpp vpp yp vaskel_inv_x1
CP yp 0 {load_p}

VPL vpl 0 {vdd}
XVAL al vaskel_drive_l
XL al 0 0 vpl vpl yl vaskel_inv_x1
CL yl 0 {load_l}

VPH vph 0 {vdd}
XVAH ah vaskel_drive_h
XH ah 0 0 vph vph yh vaskel_inv_x1
CH yh 0 {load_h}

VPM1 vpm1 0 {vdd}
XVAM1 am1 vaskel_drive_m1
XM1 am1 0 0 vpm1 vpm1 ym1 vaskel_inv_x1
CM1 ym1 0 {load_m1}

VPM2 vpm2 0 {vdd}
XVAM2 am2 vaskel_drive_m2
XM2 am2 0 0 vpm2 vpm2 ym2 vaskel_inv_x1
CM2 ym2 0 {load_m2}

* the input's charge: A driven through the resistor r_drive from a source with
* the point's ramp; FQ copies the current of the ammeter VMQ into CQ, whose
* voltage is then the charge delivered since the start, over cq (RQL only
* gives the node a DC path; its time constant is 1 s)
VPQ vpq 0 {vdd}
XVAQ srcq vaskel_drive_p
VMQ srcq drvq 0
RDQ drvq aq {r_drive}
XQ aq 0 0 vpq vpq yq vaskel_inv_x1
CYQ yq 0 {load_p}
FQ 0 qq VMQ 1
CQ qq 0 {cq}
RQL qq 0 1e15

* held at A = 0 and A = 1 for the whole run: leakage per input state
VS0 vs0 0 {vdd}
XS0 0 0 0 vs0 vs0 ys0 vaskel_inv_x1
VS1 vs1 0 {vdd}
XS1 vs1 0 0 vs1 vs1 ys1 vaskel_inv_x1

.tran 1p {t_stop} 0 {tmax}

* the point: delays (input 50 % to output 50 %) and output 20-80 % times
.meas tran fall_delay_p TRIG v(ap) VAL={vth*vdd} RISE=1 TARG v(yp) VAL={vth*vdd} FALL=1
.meas tran rise_delay_p TRIG v(ap) VAL={vth*vdd} FALL=1 TARG v(yp) VAL={vth*vdd} RISE=1
.meas tran fall_slew_p  TRIG v(yp) VAL={vhi*vdd} FALL=1 TARG v(yp) VAL={vlo*vdd} FALL=1
.meas tran rise_slew_p  TRIG v(yp) VAL={vlo*vdd} RISE=1 TARG v(yp) VAL={vhi*vdd} RISE=1
* supply charge over each half (t_half long)
.meas tran t_half PARAM='t_b-t_a'
.meas tran qsup_inrise_p INTEG i(VPP) FROM={t_a} TO={t_b}
.meas tran qsup_infall_p INTEG i(VPP) FROM={t_b} TO={t_c}

* the second point
.meas tran fall_delay_l TRIG v(al) VAL={vth*vdd} RISE=1 TARG v(yl) VAL={vth*vdd} FALL=1
.meas tran rise_delay_l TRIG v(al) VAL={vth*vdd} FALL=1 TARG v(yl) VAL={vth*vdd} RISE=1
.meas tran fall_slew_l  TRIG v(yl) VAL={vhi*vdd} FALL=1 TARG v(yl) VAL={vlo*vdd} FALL=1
.meas tran rise_slew_l  TRIG v(yl) VAL={vlo*vdd} RISE=1 TARG v(yl) VAL={vhi*vdd} RISE=1

* the third point
.meas tran fall_delay_h TRIG v(ah) VAL={vth*vdd} RISE=1 TARG v(yh) VAL={vth*vdd} FALL=1
.meas tran rise_delay_h TRIG v(ah) VAL={vth*vdd} FALL=1 TARG v(yh) VAL={vth*vdd} RISE=1
.meas tran fall_slew_h  TRIG v(yh) VAL={vhi*vdd} FALL=1 TARG v(yh) VAL={vlo*vdd} FALL=1
.meas tran rise_slew_h  TRIG v(yh) VAL={vlo*vdd} RISE=1 TARG v(yh) VAL={vhi*vdd} RISE=1

* the two points between grid points
.meas tran fall_delay_m1 TRIG v(am1) VAL={vth*vdd} RISE=1 TARG v(ym1) VAL={vth*vdd} FALL=1
.meas tran rise_delay_m1 TRIG v(am1) VAL={vth*vdd} FALL=1 TARG v(ym1) VAL={vth*vdd} RISE=1
.meas tran fall_slew_m1  TRIG v(ym1) VAL={vhi*vdd} FALL=1 TARG v(ym1) VAL={vlo*vdd} FALL=1
.meas tran rise_slew_m1  TRIG v(ym1) VAL={vlo*vdd} RISE=1 TARG v(ym1) VAL={vhi*vdd} RISE=1
.meas tran fall_delay_m2 TRIG v(am2) VAL={vth*vdd} RISE=1 TARG v(ym2) VAL={vth*vdd} FALL=1
.meas tran rise_delay_m2 TRIG v(am2) VAL={vth*vdd} FALL=1 TARG v(ym2) VAL={vth*vdd} RISE=1
.meas tran fall_slew_m2  TRIG v(ym2) VAL={vhi*vdd} FALL=1 TARG v(ym2) VAL={vlo*vdd} FALL=1
.meas tran rise_slew_m2  TRIG v(ym2) VAL={vlo*vdd} RISE=1 TARG v(ym2) VAL={vhi*vdd} RISE=1

* the input's charge on its rise and on its fall: CQ's voltage, read at t_a
* (before the rise), at t_b (the rise long settled, before the fall) and at t_c, times cq
.meas tran qq0 FIND v(qq) AT={t_a}
.meas tran qq1 FIND v(qq) AT={t_b}
.meas tran qq2 FIND v(qq) AT={t_c}
.meas tran qin_rise_r PARAM='(qq1-qq0)*cq'
.meas tran qin_fall_r PARAM='(qq2-qq1)*cq'

* which way Y goes on each edge of A: its level just before and well after
.meas tran out_before_rise_p FIND v(yp) AT={t_a}
.meas tran out_after_rise_p  FIND v(yp) AT={t_b}
.meas tran out_after_fall_p  FIND v(yp) AT={t_c}

* leakage supply currents, read at the end
.meas tran ileak_a0 FIND i(VS0) AT={t_end}
.meas tran ileak_a1 FIND i(VS1) AT={t_end}
