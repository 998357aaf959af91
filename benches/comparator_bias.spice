* The comparator's bias as the column makes it: a 1 uA reference in a copy of
* the column's P diode, the dark level's stack steered by cal into nbias, and
* column_bias's two 0.6/20 in series on the same gate into ncas.
.subckt comparator_bias nbias ncas calh calhb vdd vss
iref vbp vss 1u
xmd1 vbx vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=3.4 L=20 nf=1 ad=0.99 as=0.99 pd=7.38 ps=7.38
xmd2 vbp vbp vbx vdd sky130_fd_pr__pfet_g5v0d10v5 W=3.4 L=20 nf=1 ad=0.99 as=0.99 pd=7.38 ps=7.38

* DARK LEVEL
xms1 xe vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=17 L=20 nf=1 ad=4.93 as=4.93 pd=34.58 ps=34.58
xms2 yd vbp xe vdd sky130_fd_pr__pfet_g5v0d10v5 W=17 L=20 nf=1 ad=4.93 as=4.93 pd=34.58 ps=34.58
xmcol col calh yd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdump nbias calhb yd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the column at its rest point
vcol col vss 1.4
cyd yd vss 3f

* CASCODE GATE SOURCE
xmcas1 xcas vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.6 L=20 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
xmcas2 ncas vbp xcas vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.6 L=20 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
cwnbias nbias vss 5f
cwncas ncas vss 10f
.ends comparator_bias
