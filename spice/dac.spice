* ==============================================================================
* dac.spice  Segmented 8-bit PMOS current-steering DAC core
* ==============================================================================
.subckt dac b0 b1 b2 b3 m0 m1 m2 m3 pd filter_on ibias n1 vdd vss

* ------------------------------------------------------------------------------
* Thermometer decoder
* ------------------------------------------------------------------------------
* t(k) is high for code[7:4] >= k
xor01    m0 m1             vss vss vdd vdd or01   sky130_fd_sc_hd__or2_1
xand01   m0 m1             vss vss vdd vdd and01  sky130_fd_sc_hd__and2_1

xt1      m0 m1 m2 m3       vss vss vdd vdd t1     sky130_fd_sc_hd__or4_1
xt2      m1 m2 m3          vss vss vdd vdd t2     sky130_fd_sc_hd__or3_1
xt3      m0 m1 m2 m3       vss vss vdd vdd t3     sky130_fd_sc_hd__a211o_1
xt4      m2 m3             vss vss vdd vdd t4     sky130_fd_sc_hd__or2_1
xt5      m2 or01 m3        vss vss vdd vdd t5     sky130_fd_sc_hd__a21o_1
xt6      m1 m2 m3          vss vss vdd vdd t6     sky130_fd_sc_hd__a21o_1
xt7      m0 m1 m2 m3       vss vss vdd vdd t7     sky130_fd_sc_hd__a31o_1
xt8      m3                vss vss vdd vdd t8     sky130_fd_sc_hd__buf_1
xt9      m0 m1 m2 m3       vss vss vdd vdd t9     sky130_fd_sc_hd__o31a_1
xt10     m1 m2 m3          vss vss vdd vdd t10    sky130_fd_sc_hd__o21a_1
xt11     m2 and01 m3       vss vss vdd vdd t11    sky130_fd_sc_hd__o21a_1
xt12     m2 m3             vss vss vdd vdd t12    sky130_fd_sc_hd__and2_1
xt13     m0 m1 m2 m3       vss vss vdd vdd t13    sky130_fd_sc_hd__o211a_1
xt14     m1 m2 m3          vss vss vdd vdd t14    sky130_fd_sc_hd__and3_1
xt15     m0 m1 m2 m3       vss vss vdd vdd t15    sky130_fd_sc_hd__and4_1

* ------------------------------------------------------------------------------
* Steering drive
* ------------------------------------------------------------------------------
* inverted select for the n1 side
xib0     b0                vss vss vdd vdd b0n    sky130_fd_sc_hd__inv_1
xib1     b1                vss vss vdd vdd b1n    sky130_fd_sc_hd__inv_1
xib2     b2                vss vss vdd vdd b2n    sky130_fd_sc_hd__inv_1
xib3     b3                vss vss vdd vdd b3n    sky130_fd_sc_hd__inv_1
xit1     t1                vss vss vdd vdd t1n    sky130_fd_sc_hd__inv_1
xit2     t2                vss vss vdd vdd t2n    sky130_fd_sc_hd__inv_1
xit3     t3                vss vss vdd vdd t3n    sky130_fd_sc_hd__inv_1
xit4     t4                vss vss vdd vdd t4n    sky130_fd_sc_hd__inv_1
xit5     t5                vss vss vdd vdd t5n    sky130_fd_sc_hd__inv_1
xit6     t6                vss vss vdd vdd t6n    sky130_fd_sc_hd__inv_1
xit7     t7                vss vss vdd vdd t7n    sky130_fd_sc_hd__inv_1
xit8     t8                vss vss vdd vdd t8n    sky130_fd_sc_hd__inv_1
xit9     t9                vss vss vdd vdd t9n    sky130_fd_sc_hd__inv_1
xit10    t10               vss vss vdd vdd t10n   sky130_fd_sc_hd__inv_1
xit11    t11               vss vss vdd vdd t11n   sky130_fd_sc_hd__inv_1
xit12    t12               vss vss vdd vdd t12n   sky130_fd_sc_hd__inv_1
xit13    t13               vss vss vdd vdd t13n   sky130_fd_sc_hd__inv_1
xit14    t14               vss vss vdd vdd t14n   sky130_fd_sc_hd__inv_1
xit15    t15               vss vss vdd vdd t15n   sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Reference and bias lines
* ------------------------------------------------------------------------------
* The ibias pin is the reference line. Source and cascode gates sit at its
* DC level, and the lvt cascode needs the lower Vsg, so every source keeps
* 0.5 to 0.75 V of Vsd over the corners.
* 170 unit fingers, so 10 uA gives 58.8 nA a unit
xmref    sref  ibias vdd   vdd  sky130_fd_pr__pfet_01v8     w=71.4  l=20   nf=170 ad=10.353 as=10.475 pd=120.70 ps=122.12
* same density as the output cascodes, so the reference sees their Vsd
xmcref   ibias ibias sref  vdd  sky130_fd_pr__pfet_01v8_lvt w=170   l=1    nf=170 ad=24.65  as=24.94  pd=219.30 ps=221.88

* one 20 kOhm unit keeps steering kick on the cascode gates off the source gates
xrcas    ibias vcas  vss        sky130_fd_pr__res_high_po_1p41 l=86

* power-down pull-up, minimum size because it only holds the gate line at vdd
xpdinv   pd                vss vss vdd vdd pdb    sky130_fd_sc_hd__inv_1
xmpd     ibias pdb   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Gate-line filter
* ------------------------------------------------------------------------------
* The unit and pedestal sources take their gates from vg, which follows the
* reference line through xmlp, a long NMOS in weak inversion near 100 MOhm.
* With the sources' own gate capacitance the pole lies below 100 Hz, so the
* flicker noise of the bias path and the steering kick on the reference line
* stay off the sources. xmld, fed one unit's current by xmlb, holds the gate
* of xmlp one weak-inversion Vgs above the line, so its resistance follows
* kT/q and the current, not the corner's threshold.
xmlb     lpg   ibias vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=20   nf=1   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmld     lpg   lpg   ibias vss  sky130_fd_pr__nfet_01v8     w=10    l=2    nf=1   ad=2.9    as=2.9    pd=20.58  ps=20.58
xmlp     ibias lpg   vg    vss  sky130_fd_pr__nfet_01v8     w=0.5   l=20   nf=1   ad=0.145  as=0.145  pd=1.58   ps=1.58

* Bypassed in power-down and until filter_on, so that vg settles with the
* reference line after release. The junctions of the two switches on vg
* face opposite rails, which keeps their leakage through xmlp small.
xfoninv  filter_on         vss vss vdd vdd filter_off sky130_fd_sc_hd__inv_1
xmbn     vg    filter_off ibias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xmbp     vg    filter_on  ibias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Pedestal
* ------------------------------------------------------------------------------
* reference fingers again, 10 uA always on while pd is low
xmsp     sp    vg    vdd   vdd  sky130_fd_pr__pfet_01v8     w=71.4  l=20   nf=170 ad=10.353 as=10.475 pd=120.70 ps=122.12
xmcp     n1    vcas  sp    vdd  sky130_fd_pr__pfet_01v8_lvt w=170   l=1    nf=170 ad=24.65  as=24.94  pd=219.30 ps=221.88

* ------------------------------------------------------------------------------
* Binary LSBs of 1, 2, 4 and 8 units
* ------------------------------------------------------------------------------
* Source finger 0.42/20 runs at gm/Id near 6.4, which gives a unit sigma near
* 1.4 % from 8.4 um2, and keeps the gate line small enough to slew and settle
* within 10 us of release. Cascodes are lvt at W/L = 1 a unit for a low Vsg.
* Switches are lvt 1/0.35, whose low Vsg keeps the cascode saturated at
* ss_cold with n1 at 0.6 V.
xms_b0   ss_b0 vg    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=20   nf=1   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmc_b0   sd_b0 vcas  ss_b0 vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=1    nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xmo_b0   n1    b0n   sd_b0 vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xmd_b0   vss   b0    sd_b0 vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58

xms_b1   ss_b1 vg    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=20   nf=2   ad=0.1218 as=0.2436 pd=1.42   ps=2.84
xmc_b1   sd_b1 vcas  ss_b1 vdd  sky130_fd_pr__pfet_01v8_lvt w=2     l=1    nf=2   ad=0.29   as=0.58   pd=2.58   ps=5.16
xmo_b1   n1    b1n   sd_b1 vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xmd_b1   vss   b1    sd_b1 vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58

xms_b2   ss_b2 vg    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1.68  l=20   nf=4   ad=0.2436 as=0.3654 pd=2.84   ps=4.26
xmc_b2   sd_b2 vcas  ss_b2 vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=1    nf=4   ad=0.58   as=0.87   pd=5.16   ps=7.74
xmo_b2   n1    b2n   sd_b2 vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xmd_b2   vss   b2    sd_b2 vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58

xms_b3   ss_b3 vg    vdd   vdd  sky130_fd_pr__pfet_01v8     w=3.36  l=20   nf=8   ad=0.4872 as=0.609  pd=5.68   ps=7.10
xmc_b3   sd_b3 vcas  ss_b3 vdd  sky130_fd_pr__pfet_01v8_lvt w=8     l=1    nf=8   ad=1.16   as=1.45   pd=10.32  ps=12.90
xmo_b3   n1    b3n   sd_b3 vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xmd_b3   vss   b3    sd_b3 vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* MSB segments of 16 units
* ------------------------------------------------------------------------------
* One device of 16 unit fingers stands for a segment. The kit bins by finger
* width only under ngbehavior=hsa, which the signoff start-up file sets. Its
* corner Vth shift still scales with the total width, which moves the 15 to 16
* step by about 0.09 LSB at ss_cold and ff_hot.
xms_t1   ss_t1  vg    vdd    vdd  sky130_fd_pr__pfet_01v8     w=6.72  l=20   nf=16  ad=0.9744 as=1.0962 pd=11.36  ps=12.78
xmc_t1   sd_t1  vcas  ss_t1  vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=1    nf=16  ad=2.32   as=2.61   pd=20.64  ps=23.22
xmo_t1   n1     t1n   sd_t1  vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xmd_t1   vss    t1    sd_t1  vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58

xms_t2   ss_t2  vg    vdd    vdd  sky130_fd_pr__pfet_01v8     w=6.72  l=20   nf=16  ad=0.9744 as=1.0962 pd=11.36  ps=12.78
xmc_t2   sd_t2  vcas  ss_t2  vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=1    nf=16  ad=2.32   as=2.61   pd=20.64  ps=23.22
xmo_t2   n1     t2n   sd_t2  vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xmd_t2   vss    t2    sd_t2  vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58

xms_t3   ss_t3  vg    vdd    vdd  sky130_fd_pr__pfet_01v8     w=6.72  l=20   nf=16  ad=0.9744 as=1.0962 pd=11.36  ps=12.78
xmc_t3   sd_t3  vcas  ss_t3  vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=1    nf=16  ad=2.32   as=2.61   pd=20.64  ps=23.22
xmo_t3   n1     t3n   sd_t3  vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xmd_t3   vss    t3    sd_t3  vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58

xms_t4   ss_t4  vg    vdd    vdd  sky130_fd_pr__pfet_01v8     w=6.72  l=20   nf=16  ad=0.9744 as=1.0962 pd=11.36  ps=12.78
xmc_t4   sd_t4  vcas  ss_t4  vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=1    nf=16  ad=2.32   as=2.61   pd=20.64  ps=23.22
xmo_t4   n1     t4n   sd_t4  vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xmd_t4   vss    t4    sd_t4  vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58

xms_t5   ss_t5  vg    vdd    vdd  sky130_fd_pr__pfet_01v8     w=6.72  l=20   nf=16  ad=0.9744 as=1.0962 pd=11.36  ps=12.78
xmc_t5   sd_t5  vcas  ss_t5  vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=1    nf=16  ad=2.32   as=2.61   pd=20.64  ps=23.22
xmo_t5   n1     t5n   sd_t5  vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xmd_t5   vss    t5    sd_t5  vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58

xms_t6   ss_t6  vg    vdd    vdd  sky130_fd_pr__pfet_01v8     w=6.72  l=20   nf=16  ad=0.9744 as=1.0962 pd=11.36  ps=12.78
xmc_t6   sd_t6  vcas  ss_t6  vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=1    nf=16  ad=2.32   as=2.61   pd=20.64  ps=23.22
xmo_t6   n1     t6n   sd_t6  vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xmd_t6   vss    t6    sd_t6  vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58

xms_t7   ss_t7  vg    vdd    vdd  sky130_fd_pr__pfet_01v8     w=6.72  l=20   nf=16  ad=0.9744 as=1.0962 pd=11.36  ps=12.78
xmc_t7   sd_t7  vcas  ss_t7  vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=1    nf=16  ad=2.32   as=2.61   pd=20.64  ps=23.22
xmo_t7   n1     t7n   sd_t7  vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xmd_t7   vss    t7    sd_t7  vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58

xms_t8   ss_t8  vg    vdd    vdd  sky130_fd_pr__pfet_01v8     w=6.72  l=20   nf=16  ad=0.9744 as=1.0962 pd=11.36  ps=12.78
xmc_t8   sd_t8  vcas  ss_t8  vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=1    nf=16  ad=2.32   as=2.61   pd=20.64  ps=23.22
xmo_t8   n1     t8n   sd_t8  vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xmd_t8   vss    t8    sd_t8  vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58

xms_t9   ss_t9  vg    vdd    vdd  sky130_fd_pr__pfet_01v8     w=6.72  l=20   nf=16  ad=0.9744 as=1.0962 pd=11.36  ps=12.78
xmc_t9   sd_t9  vcas  ss_t9  vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=1    nf=16  ad=2.32   as=2.61   pd=20.64  ps=23.22
xmo_t9   n1     t9n   sd_t9  vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xmd_t9   vss    t9    sd_t9  vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58

xms_t10  ss_t10 vg    vdd    vdd  sky130_fd_pr__pfet_01v8     w=6.72  l=20   nf=16  ad=0.9744 as=1.0962 pd=11.36  ps=12.78
xmc_t10  sd_t10 vcas  ss_t10 vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=1    nf=16  ad=2.32   as=2.61   pd=20.64  ps=23.22
xmo_t10  n1     t10n  sd_t10 vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xmd_t10  vss    t10   sd_t10 vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58

xms_t11  ss_t11 vg    vdd    vdd  sky130_fd_pr__pfet_01v8     w=6.72  l=20   nf=16  ad=0.9744 as=1.0962 pd=11.36  ps=12.78
xmc_t11  sd_t11 vcas  ss_t11 vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=1    nf=16  ad=2.32   as=2.61   pd=20.64  ps=23.22
xmo_t11  n1     t11n  sd_t11 vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xmd_t11  vss    t11   sd_t11 vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58

xms_t12  ss_t12 vg    vdd    vdd  sky130_fd_pr__pfet_01v8     w=6.72  l=20   nf=16  ad=0.9744 as=1.0962 pd=11.36  ps=12.78
xmc_t12  sd_t12 vcas  ss_t12 vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=1    nf=16  ad=2.32   as=2.61   pd=20.64  ps=23.22
xmo_t12  n1     t12n  sd_t12 vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xmd_t12  vss    t12   sd_t12 vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58

xms_t13  ss_t13 vg    vdd    vdd  sky130_fd_pr__pfet_01v8     w=6.72  l=20   nf=16  ad=0.9744 as=1.0962 pd=11.36  ps=12.78
xmc_t13  sd_t13 vcas  ss_t13 vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=1    nf=16  ad=2.32   as=2.61   pd=20.64  ps=23.22
xmo_t13  n1     t13n  sd_t13 vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xmd_t13  vss    t13   sd_t13 vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58

xms_t14  ss_t14 vg    vdd    vdd  sky130_fd_pr__pfet_01v8     w=6.72  l=20   nf=16  ad=0.9744 as=1.0962 pd=11.36  ps=12.78
xmc_t14  sd_t14 vcas  ss_t14 vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=1    nf=16  ad=2.32   as=2.61   pd=20.64  ps=23.22
xmo_t14  n1     t14n  sd_t14 vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xmd_t14  vss    t14   sd_t14 vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58

xms_t15  ss_t15 vg    vdd    vdd  sky130_fd_pr__pfet_01v8     w=6.72  l=20   nf=16  ad=0.9744 as=1.0962 pd=11.36  ps=12.78
xmc_t15  sd_t15 vcas  ss_t15 vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=1    nf=16  ad=2.32   as=2.61   pd=20.64  ps=23.22
xmo_t15  n1     t15n  sd_t15 vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xmd_t15  vss    t15   sd_t15 vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58

.ends dac
