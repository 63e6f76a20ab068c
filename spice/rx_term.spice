* rx_term
*-------------------------------------------------------------------------------
* rx_term.spice  pad termination and ESD load
*-------------------------------------------------------------------------------
.subckt rx_term padp padn outp outn vcc vss
* termination
XRtp  padp vcc  vss rsil w=8u l=56u                     $ 50 ohm, 8 mA at DC so 1 mA/um
XRtn  padn vcc  vss rsil w=8u l=56u

* ESD, VDD terminal on vcc
XDup  vcc  padp vss diodevdd_2kv
XDdp  vcc  padp vss diodevss_2kv
XDun  vcc  padn vss diodevdd_2kv
XDdn  vcc  padn vss diodevss_2kv

* pad capacitance, tops up ESD and resistor parasitics to 200 fF
XCp   padp vss  cap_cmim w=9.2u l=9.2u
XCn   padn vss  cap_cmim w=9.2u l=9.2u

* estimated wire to the samplers, 100 um of metal
Rwp   padp outp 2                                       $ estimated wire resistance
Rwn   padn outn 2
Cwp   outp vss  10f                                     $ estimated wire load
Cwn   outn vss  10f
.ends rx_term
