SABRIT loop stability
.include @HEADER@
.include @NETLIST@
.param gain_code=@GAIN@ cap_code=@CAP@
.param alc_code=@ALC@ ambient=0

* Closed loop with every probe in place
* One run injects at one probe. The idle probes are 0 V sources and open
* current sources, so the operating point, mismatch included, is the same in
* every run.
.param probe=0

* Supply, bias and loads
Vdd vdd 0 {vdd}
Ibias ibias 0 10u
Rbias ibias 0 10Meg
Cpd xp xn 5p
Cloadp outp 0 2p
Cloadn outn 0 2p

* Amplifier with its inner loops broken at ports
* The stage-2 gates sit on n1bp and n1bn, and the control's sense inverter on
* sb, while everything else stays on n1p, n1n and sa.
Xcore gp gn outp outn ibias vdd 0 n1p n1bp n1n n1bn sa sb sabrit_core_probed

* Filter, one bank set per side
Xr3p xp fp s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd 0 sabrit_gain_bank
Xr3n xn fn s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd 0 sabrit_gain_bank
Xr2p gp xp 0 sabrit_r2
Xr2n gn xn 0 sabrit_r2
Xc2p gp fp t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 vdd 0 sabrit_c2_bank
Xc2n gn fn t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 vdd 0 sabrit_c2_bank
Xc1 xp xn t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 vdd 0 sabrit_c1_bank

* Ambient-light cancellation DAC and the ambient that it cancels
Xalc xp xn ibias a7 a6 a5 a4 a3 a2 a1 a0 ab7 ab6 ab5 ab4 ab3 ab2 ab1 ab0 byp bypb vdd 0 sabrit_alc
Iambient xn xp dc {ambient}
Va7 a7_d 0 {(floor(alc_code/128)-2*floor(alc_code/256)==1)?vdd:0}
Va6 a6_d 0 {(floor(alc_code/64)-2*floor(alc_code/128)==1)?vdd:0}
Va5 a5_d 0 {(floor(alc_code/32)-2*floor(alc_code/64)==1)?vdd:0}
Va4 a4_d 0 {(floor(alc_code/16)-2*floor(alc_code/32)==1)?vdd:0}
Va3 a3_d 0 {(floor(alc_code/8)-2*floor(alc_code/16)==1)?vdd:0}
Va2 a2_d 0 {(floor(alc_code/4)-2*floor(alc_code/8)==1)?vdd:0}
Va1 a1_d 0 {(floor(alc_code/2)-2*floor(alc_code/4)==1)?vdd:0}
Va0 a0_d 0 {(alc_code-2*floor(alc_code/2)==1)?vdd:0}
Ba7 ab7_d 0 V = v(vdd) - v(a7_d)
Ba6 ab6_d 0 V = v(vdd) - v(a6_d)
Ba5 ab5_d 0 V = v(vdd) - v(a5_d)
Ba4 ab4_d 0 V = v(vdd) - v(a4_d)
Ba3 ab3_d 0 V = v(vdd) - v(a3_d)
Ba2 ab2_d 0 V = v(vdd) - v(a2_d)
Ba1 ab1_d 0 V = v(vdd) - v(a1_d)
Ba0 ab0_d 0 V = v(vdd) - v(a0_d)
Ra7 a7_d a7 1k
Ra6 a6_d a6 1k
Ra5 a5_d a5 1k
Ra4 a4_d a4 1k
Ra3 a3_d a3 1k
Ra2 a2_d a2 1k
Ra1 a1_d a1 1k
Ra0 a0_d a0 1k
Rab7 ab7_d ab7 1k
Rab6 ab6_d ab6 1k
Rab5 ab5_d ab5 1k
Rab4 ab4_d ab4 1k
Rab3 ab3_d ab3 1k
Rab2 ab2_d ab2 1k
Rab1 ab1_d ab1 1k
Rab0 ab0_d ab0 1k
Rbyp byp 0 1k
Vbypb bypb_d 0 {vdd}
Rbypb bypb_d bypb 1k

* Differential probe between amplifier and filter
Vdp fp outp dc 0 ac {(probe==1)?1:0}
Vdn fn outn dc 0 ac {(probe==1)?1:0} 180
Idp 0 fp dc 0 ac {(probe==2)?1:0}
Idn 0 fn dc 0 ac {(probe==2)?1:0} 180

* Probe at the output common-mode sense node
Vsense sb sa dc 0 ac {(probe==3)?1:0}
Isense 0 sb dc 0 ac {(probe==4)?1:0}

* Common-mode probe at the stage-1 outputs
* Stage 1, its network and the Miller capacitors drive the probe and only the
* stage-2 gates load it. The loop through the crossed capacitor then passes
* through the probe.
Vcp n1bp n1p dc 0 ac {(probe==5)?1:0}
Vcn n1bn n1n dc 0 ac {(probe==5)?1:0}
Icp 0 n1bp dc 0 ac {(probe==6)?1:0}
Icn 0 n1bn dc 0 ac {(probe==6)?1:0}

* Gain and capacitor codes through 1 kOhm
Vs0 s0_d 0 {(gain_code==0)?vdd:0}
Rs0 s0_d s0 1k
Vsb0 sb0_d 0 {(gain_code==0)?0:vdd}
Rsb0 sb0_d sb0 1k
Vs1 s1_d 0 {(gain_code==1)?vdd:0}
Rs1 s1_d s1 1k
Vsb1 sb1_d 0 {(gain_code==1)?0:vdd}
Rsb1 sb1_d sb1 1k
Vs2 s2_d 0 {(gain_code==2)?vdd:0}
Rs2 s2_d s2 1k
Vsb2 sb2_d 0 {(gain_code==2)?0:vdd}
Rsb2 sb2_d sb2 1k
Vs3 s3_d 0 {(gain_code==3)?vdd:0}
Rs3 s3_d s3 1k
Vsb3 sb3_d 0 {(gain_code==3)?0:vdd}
Rsb3 sb3_d sb3 1k
Vs4 s4_d 0 {(gain_code==4)?vdd:0}
Rs4 s4_d s4 1k
Vsb4 sb4_d 0 {(gain_code==4)?0:vdd}
Rsb4 sb4_d sb4 1k
Vs5 s5_d 0 {(gain_code==5)?vdd:0}
Rs5 s5_d s5 1k
Vsb5 sb5_d 0 {(gain_code==5)?0:vdd}
Rsb5 sb5_d sb5 1k
Vs6 s6_d 0 {(gain_code==6)?vdd:0}
Rs6 s6_d s6 1k
Vsb6 sb6_d 0 {(gain_code==6)?0:vdd}
Rsb6 sb6_d sb6 1k
Vs7 s7_d 0 {(gain_code==7)?vdd:0}
Rs7 s7_d s7 1k
Vsb7 sb7_d 0 {(gain_code==7)?0:vdd}
Rsb7 sb7_d sb7 1k
Vt0 t0_d 0 {(cap_code>0)?vdd:0}
Rt0 t0_d t0 1k
Vtb0 tb0_d 0 {(cap_code>0)?0:vdd}
Rtb0 tb0_d tb0 1k
Vt1 t1_d 0 {(cap_code>1)?vdd:0}
Rt1 t1_d t1 1k
Vtb1 tb1_d 0 {(cap_code>1)?0:vdd}
Rtb1 tb1_d tb1 1k
Vt2 t2_d 0 {(cap_code>2)?vdd:0}
Rt2 t2_d t2 1k
Vtb2 tb2_d 0 {(cap_code>2)?0:vdd}
Rtb2 tb2_d tb2 1k
Vt3 t3_d 0 {(cap_code>3)?vdd:0}
Rt3 t3_d t3 1k
Vtb3 tb3_d 0 {(cap_code>3)?0:vdd}
Rtb3 tb3_d tb3 1k
Vt4 t4_d 0 {(cap_code>4)?vdd:0}
Rt4 t4_d t4 1k
Vtb4 tb4_d 0 {(cap_code>4)?0:vdd}
Rtb4 tb4_d tb4 1k
Vt5 t5_d 0 {(cap_code>5)?vdd:0}
Rt5 t5_d t5 1k
Vtb5 tb5_d 0 {(cap_code>5)?0:vdd}
Rtb5 tb5_d tb5 1k
Vt6 t6_d 0 {(cap_code>6)?vdd:0}
Rt6 t6_d t6 1k
Vtb6 tb6_d 0 {(cap_code>6)?0:vdd}
Rtb6 tb6_d tb6 1k

* Save the probe nodes
.save v(outp) v(outn) v(fp) v(fn) v(sa) v(sb) v(n1p) v(n1n) v(n1bp) v(n1bn)
+ i(vdp) i(vdn) i(vsense) i(vcp) i(vcn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
@BALANCE@
* Inject voltage, differential
echo "stability: run 1 of 6"
alterparam probe = 1
reset
ac dec 40 1k 3G
let returned = v(outp) - v(outn)
let injected = v(fp) - v(fn)
let returned_re = real(returned)
let returned_im = imag(returned)
let injected_re = real(injected)
let injected_im = imag(injected)
wrdata dm_voltage.dat returned_re returned_im injected_re injected_im
destroy all

* Inject current, differential
echo "stability: run 2 of 6"
alterparam probe = 2
reset
ac dec 40 1k 3G
let into_probe = i(vdn) - i(vdp)
let into_probe_re = real(into_probe)
let into_probe_im = imag(into_probe)
wrdata dm_current.dat into_probe_re into_probe_im
destroy all

* Inject voltage, output common-mode sense
echo "stability: run 3 of 6"
alterparam probe = 3
reset
ac dec 40 1k 3G
let returned = v(sa)
let injected = v(sb)
let returned_re = real(returned)
let returned_im = imag(returned)
let injected_re = real(injected)
let injected_im = imag(injected)
wrdata ocm_voltage.dat returned_re returned_im injected_re injected_im
destroy all

* Inject current, output common-mode sense
echo "stability: run 4 of 6"
alterparam probe = 4
reset
ac dec 40 1k 3G
let into_probe = -i(vsense)
let into_probe_re = real(into_probe)
let into_probe_im = imag(into_probe)
wrdata ocm_current.dat into_probe_re into_probe_im
destroy all

* Inject voltage, common mode at the stage-1 outputs
echo "stability: run 5 of 6"
alterparam probe = 5
reset
ac dec 40 1k 3G
let returned = v(n1p) + v(n1n)
let injected = v(n1bp) + v(n1bn)
let returned_re = real(returned)
let returned_im = imag(returned)
let injected_re = real(injected)
let injected_im = imag(injected)
wrdata cm1_voltage.dat returned_re returned_im injected_re injected_im
destroy all

* Inject current, common mode at the stage-1 outputs
echo "stability: run 6 of 6"
alterparam probe = 6
reset
ac dec 40 1k 3G
let into_probe = -i(vcp) - i(vcn)
let into_probe_re = real(into_probe)
let into_probe_im = imag(into_probe)
wrdata cm1_current.dat into_probe_re into_probe_im
destroy all
.endc

.end
