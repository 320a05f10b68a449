* The cells of bench ds_response
* integ, extracted by Magic
.subckt integ vdd vss vsub inp inn outp outn ib ibc vcm vp vpo_c vpo
.ends integ
* bias
.subckt bias vdd vss iref vc vp vcm vcmi ibo1 ibo2 ibo3 ibo4 ibc1 ibc2 ibs1 ibs2
.ends bias
