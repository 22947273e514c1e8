* ==============================================================================
* stimulus.inc  Supply, bias current, band code and TEST drive
* ==============================================================================
* The including deck sets band_ghz, from_ghz (band before t_switch), t_switch,
* test_level (0 or 1) and t_test, and may set code, en_ohm, en_edge and
* test_from (TEST before t_test, 0 unless the deck starts in test mode). EN
* and TEST come through 1 kohm with 100 ps edges, as from the receiver's
* control register, unless en_ohm and en_edge give EN another driver.

* ------------------------------------------------------------------------------
* Band code
* ------------------------------------------------------------------------------
* code (EN2 EN1 EN0 as an integer) sets a state apart from the tone, as a
* stuck switch does, from the start of the run; -1 takes the band's own
* code.
.param code     = -1
.param en0_to   = {code < 0 ? (band_ghz < 5   ? vdd : 0) : vdd*(code - 2*floor(code/2))}
.param en1_to   = {code < 0 ? (band_ghz < 3   ? vdd : 0) : vdd*(floor(code/2) - 2*floor(code/4))}
.param en2_to   = {code < 0 ? (band_ghz < 2.4 ? vdd : 0) : vdd*floor(code/4)}
.param en0_from = {code < 0 ? (from_ghz < 5   ? vdd : 0) : en0_to}
.param en1_from = {code < 0 ? (from_ghz < 3   ? vdd : 0) : en1_to}
.param en2_from = {code < 0 ? (from_ghz < 2.4 ? vdd : 0) : en2_to}

.param en_ohm   = 1k
.param en_edge  = 100p

VEN0    en0_drive  0  PWL(0 {en0_from} {t_switch} {en0_from} {t_switch+en_edge} {en0_to})
VEN1    en1_drive  0  PWL(0 {en1_from} {t_switch} {en1_from} {t_switch+en_edge} {en1_to})
VEN2    en2_drive  0  PWL(0 {en2_from} {t_switch} {en2_from} {t_switch+en_edge} {en2_to})
REN0    en0_drive  en0   {en_ohm}
REN1    en1_drive  en1   {en_ohm}
REN2    en2_drive  en2   {en_ohm}

* ------------------------------------------------------------------------------
* Test mode
* ------------------------------------------------------------------------------
.param test_from = 0
VTEST   test_drive 0  PWL(0 {test_from*vdd} {t_test} {test_from*vdd} {t_test+100p} {test_level*vdd})
RTEST   test_drive test  1k

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
VDD     vdd   0     {vdd}
IBIAS   vdd   ibias 50u
