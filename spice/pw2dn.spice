* p-well to deep n-well junction: the kit's pw2dn model, parameters and corner scaling as in the
* kit, with its series resistance left out. The kit's rs of 9e-10 Ohm, divided by the area, gives
* each junction an inner node on a conductance above 1e10 S, and at a supply of 0.1 to 0.2 V, where
* every other conductance is near gmin, that stalls every supply-ramp transient. A reverse-biased
* well junction carries no current that rs could act on.

.subckt gulsa_pw2dn a c area=1 perim=1
d1 a c junction area={area} pj={perim}
.model junction d
+ level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 ik={2.08e-009/1e-12}
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106
+ eg=1.17 xti=3.0 tref=30 gap1=0.000473 gap2=1110 xoi=10000 xom=10000
.ends gulsa_pw2dn
