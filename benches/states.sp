* states.sp  Small-signal gain of every band state at every tone
* ==============================================================================
.include spice/ind_q10.sp
.include spice/lna_top.sp

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* code sets EN2 EN1 EN0 apart from the tone, as a stuck switch does. The
* control block steps it through all eight states.
.param band_ghz   = 3.5
.param from_ghz   = {band_ghz}
.param t_switch   = 1n
.param test_level = 0
.param t_test     = 1n
.include benches/stimulus.inc

VP1     rfin  0  dc 0 ac 1 portnum 1 z0 50
VP2     rfout 0  dc 0 ac 0 portnum 2 z0 50

* track=1 holds every inductor at a Q of 10 at each tone, so a state read
* at another band's tone sees the loss it would have there.
XDUT    rfin rfout en0 en1 en2 test ibias det_in det_out vdd 0 lna_top fq={band_ghz*1e9} track=1

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* match_db is 20 log10|1 + S11|, and pins_db = s21_db - match_db is
* 20 log10|V(rfout)/V(rfin)| with 50 ohm at both ports. pair_separation_db
* is [s21(111, 2.3) - s21(111, 2.5)] - [s21(011, 2.3) - s21(011, 2.5)],
* which the pair check reads from the four output changes alone.
.control
set numdgt = 9
op
let supply_v = v(vdd)
print supply_v

foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset

  sp lin 1 2.3e9 2.3e9
  let s21_db_c{$code}_t2g3   = db(s_2_1)
  let match_db_c{$code}_t2g3 = db(1 + s_1_1)
  let pins_db_c{$code}_t2g3  = s21_db_c{$code}_t2g3 - match_db_c{$code}_t2g3
  print s21_db_c{$code}_t2g3 match_db_c{$code}_t2g3 pins_db_c{$code}_t2g3
  set plot_c{$code}_t2g3 = $curplot

  sp lin 1 2.5e9 2.5e9
  let s21_db_c{$code}_t2g5   = db(s_2_1)
  let match_db_c{$code}_t2g5 = db(1 + s_1_1)
  let pins_db_c{$code}_t2g5  = s21_db_c{$code}_t2g5 - match_db_c{$code}_t2g5
  print s21_db_c{$code}_t2g5 match_db_c{$code}_t2g5 pins_db_c{$code}_t2g5
  set plot_c{$code}_t2g5 = $curplot

  sp lin 1 3.5e9 3.5e9
  let s21_db_c{$code}_t3g5   = db(s_2_1)
  let match_db_c{$code}_t3g5 = db(1 + s_1_1)
  let pins_db_c{$code}_t3g5  = s21_db_c{$code}_t3g5 - match_db_c{$code}_t3g5
  print s21_db_c{$code}_t3g5 match_db_c{$code}_t3g5 pins_db_c{$code}_t3g5

  sp lin 1 5.8e9 5.8e9
  let s21_db_c{$code}_t5g8   = db(s_2_1)
  let match_db_c{$code}_t5g8 = db(1 + s_1_1)
  let pins_db_c{$code}_t5g8  = s21_db_c{$code}_t5g8 - match_db_c{$code}_t5g8
  print s21_db_c{$code}_t5g8 match_db_c{$code}_t5g8 pins_db_c{$code}_t5g8
end

* Each s21_db vector stays in its own plot, so the separation keeps full precision.
let pair_111 = {$plot_c7_t2g3}.s21_db_c7_t2g3 - {$plot_c7_t2g5}.s21_db_c7_t2g5
let pair_011 = {$plot_c3_t2g3}.s21_db_c3_t2g3 - {$plot_c3_t2g5}.s21_db_c3_t2g5
let pair_separation_db = pair_111 - pair_011
print pair_separation_db
print pair_separation_db > pair.txt
.endc
.end
