* device subcircuits calling the model cards
.subckt sg13_lv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 as=0
.include parm.lib
.if (as <= 1e-50)
    Nsg13_lv_nmos d g s b lv_nmos_card
      + w=w l=l mult='m'
      + delvto='agauss(0, 0.01/sqrt(m*l*w*1e12), 1)'
.else
    Nsg13_lv_nmos d g s b lv_nmos_card
      + w=w l=l mult='m' as='as'
      + delvto='agauss(0, 0.01/sqrt(m*l*w*1e12), 1)'
.endif
.ends

.subckt sg13_lv_pmos d g s b
+ w=0.35u l=0.28u ng=1 m=1 as=0
.include parm.lib
Nsg13_lv_pmos d g s b lv_pmos_card w=w l=l mult='m' delvto='agauss(0, 0.01/sqrt(m*l*w*1e12), 1)'
.ends
