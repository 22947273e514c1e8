* model_core.spice  Small lna_core in the form of the merged extraction
.subckt lna_core gate deg tank vcas decap en0 en1 en2 vdd vss
X10 enb0 sw0 vss rhigh l=8.4u w=0.5u b=0
X11 en0 g0 vss rhigh l=7u w=0.5u b=0
X12 en1 g1 vss rhigh l=7u w=0.5u b=0
X13 en2 g2 vss rhigh l=7u w=0.5u b=0
X20 tank sw0 cap_cmim l=25.9u w=23.8u
X21 tank sw1 cap_cmim l=30.6u w=29.2u
X22 tank sw2 cap_cmim l=19.5u w=18u
X30 tank vdd vss rppd l=8.2u w=4u b=0
X40 decap vss cap_cmim l=72u w=72u
Cw0 casc deg 3.2e-14
Cw1 casc tank 3.3e-14
Cw2 gate vss 1.8e-14
Cw3 sw0 vss 2.8e-14
XM0 sw0 g0 vss vss sg13_lv_nmos w=136u l=0.13u ng=68
+ ad=25.84p as=26.44p pd=161.84u ps=166.44u
XM1 sw1 g1 vss vss sg13_lv_nmos w=148u l=0.13u ng=74 ad=28.12p as=28.72p pd=176.12u ps=180.72u
XM2 casc gate deg vss sg13_lv_nmos w=240u l=0.13u ng=120 ad=45.6p as=46.2p pd=285.6u ps=290.2u
XM4 casc vcas tank vss sg13_lv_nmos w=240u l=0.13u ng=120 ad=46.2p as=45.6p pd=290.2u ps=285.6u
XM7 vss g2 sw2 vss sg13_lv_nmos w=48u l=0.13u ng=24 ad=9.12p as=9.72p pd=57.12u ps=61.72u
.ends lna_core
