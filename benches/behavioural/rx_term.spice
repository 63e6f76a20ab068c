* rx_term, behavioural
*-------------------------------------------------------------------------------
* rx_term.spice  behavioural stand-in, ideal termination
*-------------------------------------------------------------------------------
.subckt rx_term padp padn outp outn vcc vss
rtp vcc padp 50
rtn vcc padn 50
ctp padp vss 200f
ctn padn vss 200f
rwp padp outp 1
rwn padn outn 1
.ends rx_term
