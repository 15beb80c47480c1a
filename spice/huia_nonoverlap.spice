* ==============================================================================
* huia_nonoverlap.spice  non-overlapping phases with dead time
* ==============================================================================
* Every thin-oxide device is three times its first-cut width: in the drawn
* core each inner net carries 25 to 60 fF of wiring against a few fF of
* gates, which made the extracted A phase start 7 ns after pa at ss, 0 C
* (Design failures 6.11).

* ------------------------------------------------------------------------------
* RC delay
* ------------------------------------------------------------------------------
* rppd and MIM set most of the dead time, so it moves little with supply.

.subckt huia_delay_rc in out vdd gnd rl=30u

XN1 r1  in  gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XP1 r1  in  vdd vdd sg13_lv_pmos w=3u   l=0.13u

* 15.6 kOhm into 58 fF at the default length
XR  r1  r2  gnd rppd w=0.5u l={rl}
XC  r2  gnd cap_cmim w=6.22u l=6.22u

XN2 out r2  gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XP2 out r2  vdd vdd sg13_lv_pmos w=3u   l=0.13u

.ends huia_delay_rc

* ------------------------------------------------------------------------------
* Non-overlap generator
* ------------------------------------------------------------------------------
* A closes only after B's delayed copy has fallen and the S3 replica has
* stopped conducting, so S3 can never overlap A even when a low vhi slows its
* driver.

.subckt huia_nonoverlap pa pb pc pd en s3s a an b bn c cn d vdd gnd

* input complements
XNI1 pan pa  gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XPI1 pan pa  vdd vdd sg13_lv_pmos w=3u   l=0.13u
XNI3 enn en  gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XPI3 enn en  vdd vdd sg13_lv_pmos w=3u   l=0.13u

* S3 on, read from its replica in the power stage (s3s swings up to 2 vin).
* Its leaker is 1 MOhm because a 10 MOhm rhigh loads the node too heavily.
XRK  s3s  gnd  gnd rhigh w=0.5u l=368u
* Ratioed read. An hv PMOS on vdd would only turn on below 0.25 V at ss, 0 C,
* so the pull-up is a thin-oxide PMOS enabled by pa, and it fights XNS only
* while A waits for S3. XNP holds s3nb low while pa is low.
XNS  s3nb s3s  gnd gnd sg13_hv_nmos w=2u   l=0.6u
XNP  s3nb pan  gnd gnd sg13_lv_nmos w=0.9u l=0.13u
XPS  s3nb pan  vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XNT  s3on s3nb gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XPT  s3on s3nb vdd vdd sg13_lv_pmos w=3u   l=0.13u

* A = pa and not (B delayed or S3 on or en low). s3on arrives last, so its
* PMOS sits next to the output.
XNA1 ar  pan  gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XNA2 ar  bfd  gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XNA3 ar  s3on gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XNA4 ar  enn  gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XPA1 pa1 enn  vdd vdd sg13_lv_pmos w=9u   l=0.13u
XPA2 pa2 pan  pa1 vdd sg13_lv_pmos w=9u   l=0.13u
XPA3 pa3 bfd  pa2 vdd sg13_lv_pmos w=9u   l=0.13u
XPA4 ar  s3on pa3 vdd sg13_lv_pmos w=9u   l=0.13u

* B, C and D are held past the fall of pb, pc and pd by 23 kOhm into 58 fF.
* This moves time from the A states, where C1 charges through two low-ohmic
* switches, to the B states, whose stacked path has the longer time constant.
* A then waits for the held B.
* The hold must stay short. With 47 kOhm the end of B and the start of A fell
* about 3 ns after the phase edge, where the simulator had grown its step to
* 1 to 2 ns, and the whole-converter runs stopped there with a timestep too
* small.
XDPB pb  pbd vdd gnd huia_delay_rc rl=45u
XDPC pc  pcd vdd gnd huia_delay_rc rl=45u
XDPD pd  pdd vdd gnd huia_delay_rc rl=45u
XNX1 pbn  pb   gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XNX2 pbn  pbd  gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XPX1 px1  pb   vdd vdd sg13_lv_pmos w=6u   l=0.13u
XPX2 pbn  pbd  px1 vdd sg13_lv_pmos w=6u   l=0.13u

* B = (pb or pb held) and not (A delayed or en low)
XNB1 br  pbn  gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XNB2 br  afd  gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XNB3 br  enn  gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XPB1 pb1 pbn  vdd vdd sg13_lv_pmos w=4.5u l=0.13u
XPB2 pb2 afd  pb1 vdd sg13_lv_pmos w=4.5u l=0.13u
XPB3 br  enn  pb2 vdd sg13_lv_pmos w=4.5u l=0.13u

* dead-time delays
XDA  ar  afd vdd gnd huia_delay_rc
XDB  br  bfd vdd gnd huia_delay_rc

* C = (pc or pc held) and B, D likewise, so both sit inside B
XNC1 cn  pc  nc1 gnd sg13_lv_nmos w=3u   l=0.13u
XNC3 cn  pcd nc1 gnd sg13_lv_nmos w=3u   l=0.13u
XNC2 nc1 br  gnd gnd sg13_lv_nmos w=3u   l=0.13u
XPC1 pc1 pc  vdd vdd sg13_lv_pmos w=6u   l=0.13u
XPC3 cn  pcd pc1 vdd sg13_lv_pmos w=6u   l=0.13u
XPC2 cn  br  vdd vdd sg13_lv_pmos w=3u   l=0.13u
XND1 dn  pd  nd1 gnd sg13_lv_nmos w=3u   l=0.13u
XND3 dn  pdd nd1 gnd sg13_lv_nmos w=3u   l=0.13u
XND2 nd1 br  gnd gnd sg13_lv_nmos w=3u   l=0.13u
XPD1 pd1 pd  vdd vdd sg13_lv_pmos w=6u   l=0.13u
XPD3 dn  pdd pd1 vdd sg13_lv_pmos w=6u   l=0.13u
XPD2 dn  br  vdd vdd sg13_lv_pmos w=3u   l=0.13u

* output buffers
XNO1 an  ar  gnd gnd sg13_lv_nmos w=6u   l=0.13u
XPO1 an  ar  vdd vdd sg13_lv_pmos w=6u   l=0.13u
XNO2 a   an  gnd gnd sg13_lv_nmos w=3u   l=0.13u
XPO2 a   an  vdd vdd sg13_lv_pmos w=12u   l=0.13u
XNO3 bn  br  gnd gnd sg13_lv_nmos w=6u   l=0.13u
XPO3 bn  br  vdd vdd sg13_lv_pmos w=12u   l=0.13u
XNO4 b   bn  gnd gnd sg13_lv_nmos w=3u   l=0.13u
XPO4 b   bn  vdd vdd sg13_lv_pmos w=6u   l=0.13u
XNO5 c   cn  gnd gnd sg13_lv_nmos w=3u   l=0.13u
XPO5 c   cn  vdd vdd sg13_lv_pmos w=6u   l=0.13u
XNO6 d   dn  gnd gnd sg13_lv_nmos w=3u   l=0.13u
XPO6 d   dn  vdd vdd sg13_lv_pmos w=6u   l=0.13u

.ends huia_nonoverlap
