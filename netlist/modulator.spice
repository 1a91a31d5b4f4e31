* Modulator top level

.subckt modulator AVDD AVSS VDDL INP INN VREFP VREFN VCM IBIAS CLK MODE RST CHOP DOUT DCLK

* bias and phases
xbias AVDD AVSS IBIAS MODE ib1a ib1b ib2a ib2b bias
xphase AVDD AVSS CLK RST CHOP p1 p1b p1d p1db p2 p2b p2d p2db cha chab chb chbb rsts rstsb phase_generator

* loop
xint1 AVDD AVSS VCM INP INN VREFP VREFN ib1a ib1b p1 p1b p1d p1db p2 p2b p2d p2db cha chab chb chbb rsts rstsb d db v1p v1n integrator1
xint2 AVDD AVSS VCM v1p v1n VREFP VREFN ib2a ib2b p1 p1b p1d p1db p2 p2b p2d p2db rsts rstsb d db v2p v2n integrator2
xcomp AVDD AVSS VDDL v2p v2n p1 p1b p2 p2b rsts d db DOUT DCLK comparator

* estimated wire on phase and decision lines
cwp1 p1 AVSS 50f
cwp1b p1b AVSS 50f
cwp1d p1d AVSS 50f
cwp1db p1db AVSS 50f
cwp2 p2 AVSS 50f
cwp2b p2b AVSS 50f
cwp2d p2d AVSS 50f
cwp2db p2db AVSS 50f
cwcha cha AVSS 50f
cwchab chab AVSS 50f
cwchb chb AVSS 50f
cwchbb chbb AVSS 50f
cwrsts rsts AVSS 50f
cwrstsb rstsb AVSS 50f
cwd d AVSS 50f
cwdb db AVSS 50f

.ends modulator
