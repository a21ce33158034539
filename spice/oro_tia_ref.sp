* oro_tia_ref
.subckt oro_tia_ref in out iref trim4 trim3 trim2 trim1 trim0 vdd dvdd vss
xpair in vcm fa fb tail vss oro_pair
xloop fa fb ga gb n1 tail vss oro_loop_ref
xstage2 n1 out vbn vbp vdd vss oro_stage2
xrf in out vss oro_rf
xbias iref vcm tail fa fb ga gb n1 vbn vbp vdd vss oro_bias
xtrim tail trim4 trim3 trim2 trim1 trim0 dvdd vdd vss oro_trim
.ends oro_tia_ref
