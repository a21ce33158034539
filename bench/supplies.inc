* SUPPLIES AND REFERENCE
vsup vdd 0 dc {vdd}
vdsup dvdd 0 dc {dvdd}
iref iref 0 dc 10u
riref iref 0 20meg

* TRIM CODE FROM DVDD THROUGH 1 KOHM
.param code = 16
.param bit4 = {floor(code/16)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit0 = {code - 2*floor(code/2)}
vtrim4 tsrc4 0 dc {bit4*dvdd}
vtrim3 tsrc3 0 dc {bit3*dvdd}
vtrim2 tsrc2 0 dc {bit2*dvdd}
vtrim1 tsrc1 0 dc {bit1*dvdd}
vtrim0 tsrc0 0 dc {bit0*dvdd}
rtrim4 tsrc4 trim4 1k
rtrim3 tsrc3 trim3 1k
rtrim2 tsrc2 trim2 1k
rtrim1 tsrc1 trim1 1k
rtrim0 tsrc0 trim0 1k

