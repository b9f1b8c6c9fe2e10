* OTA loops in hold

* The differential loop in hold with S3 on (40 ohm), CH 8 pF, CL 9 pF and the ADC's 1 pF a
* side, and the OTA's common-mode loop, each broken by Tian's method (a series voltage probe and
* a current probe at the same point, two AC runs), which leaves every load in place. The
* differential loop is probed between S3 and each top plate with opposite signs on the two
* sides; the common-mode loop at the sinks' gate line inside the OTA, whose cmopen=1 opens the
* line's resistor for the probe. A 1 GH inductor from an ideal source gives the floating bottom
* plates their DC level (0.30 V, the hold common mode) and a DC feedback of 0.8, and is open at
* every analysed frequency. Prints pm_deg, ugf_mhz, dc_gain_db (the OTA's differential gain),
* beta (CH's share at the bottom plate) and tau_ns (1/(2 pi ugf)), then cm_pm_deg and cm_ugf_mhz.

* supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
iref ibias 0 10u
vpd pd 0 0
xbias ibias pd vcmi vocm vb_n vbp vcp vbn vfr vdd vss nsh_bp_bias

* trim DAC at mid code
vt4 t4 0 {vdd}
vt3 t3 0 0
xdac t4 t3 0 0 t3 trimp trimn vb_n vdd vss nsh_trimdac

* hold phases: reset off
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2b phi2b 0 0

* OTA with its common-mode line opened for the probe
xota bp bn outp outn trimp trimn phi1 phi1b phi2 phi2b vocm vbp vcp vbn vfr vdd vss nsh_bp_ota cmopen=1

* loads a side: CL and the ADC
clp outp 0 9p
cap outp 0 1p
cln outn 0 9p
can outn 0 1p

* S3 and the hold capacitors
rs3p outp xp 40
rs3n outn xn 40
vprp tp xp dc 0 ac 0
vprn tn xn dc 0 ac 0
iprp 0 tp dc 0 ac 0
iprn 0 tn dc 0 ac 0
xchp tp bp cap_cmim w=73u l=73u
xchn tn bn cap_cmim w=73u l=73u

* S2 off in hold, its junction and overlap on each bottom plate, as in the core
xs2p bp 0 vcmi 0 sg13_lv_nmos w=60u l=0.13u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
xs2n bn 0 vcmi 0 sg13_lv_nmos w=60u l=0.13u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u

* DC level of the bottom plates
edcp dcp 0 vol='0.30 + 0.4*(v(outp)-v(outn))'
edcn dcn 0 vol='0.30 - 0.4*(v(outp)-v(outn))'
ldcp dcp bp 1e9
ldcn dcn bn 1e9

* common-mode probe at the sinks' gate line
vprc xota.cmg xota.cmd dc 0 ac 0
iprc 0 xota.cmg dc 0 ac 0

.control
set noaskquit

* differential loop: voltage run, then current run
alter vprp acmag = 1
alter vprn acmag = -1
ac dec 40 1k 10g
alter vprp acmag = 0
alter vprn acmag = 0
alter iprp acmag = 1
alter iprn acmag = -1
ac dec 40 1k 10g
alter iprp acmag = 0
alter iprn acmag = 0

* common-mode loop
alter vprc acmag = 1
ac dec 40 1k 10g
alter vprc acmag = 0
alter iprc acmag = 1
ac dec 40 1k 10g

* loop gain from the two runs: T = A/(1+k), A = Tv + k, k = (Tv+1)/(R-1)
let tv = -ac1.v(xp)/ac1.v(tp)
let ix = -ac2.i(vprp)
let rr = ix/(ix + 1)
let kk = (tv + 1)/(rr - 1)
let tl = (tv + kk)/(1 + kk)
let tvc = -ac3.v(xota.cmd)/ac3.v(xota.cmg)
let ixc = -ac4.i(vprc)
let rrc = ixc/(ixc + 1)
let kkc = (tvc + 1)/(rrc - 1)
let tc = (tvc + kkc)/(1 + kkc)
let f = real(ac1.frequency)
let mag = abs(tl)
let magc = abs(tc)
let ph = 180/pi*cph(tl)
let phc = 180/pi*cph(tc)

* differential figures
meas ac ugf when mag=1 fall=1
let phu = ph[0]
let i = 0
while f[i] < ugf
  let i = i + 1
end
let pm_deg = 180 + ph[i]
let ugf_mhz = ugf/1e6
let tau_ns = 1e9/(2*pi*ugf)
let dc_gain_db = 20*log10(abs(ac1.v(outp)[0]/ac1.v(bp)[0]))
* beta at 1 MHz, point 120 of 40 a decade from 1 kHz, where CH's share is flat up to 100 MHz;
* at 1 kHz the folding nodes' swing through the pair's gate-drain capacitance adds Miller
* capacitance to the bottom plates
let beta = abs(ac1.v(bp)[120]/ac1.v(tp)[120])
let loop_dc_db = 20*log10(mag[0])
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "tau_ns = $&tau_ns"
echo "dc_gain_db = $&dc_gain_db"
echo "beta = $&beta"
echo "loop_dc_db = $&loop_dc_db"

* common-mode figures
meas ac cm_ugf when magc=1 fall=1
let i = 0
while f[i] < cm_ugf
  let i = i + 1
end
let cm_pm_deg = 180 + phc[i]
let cm_ugf_mhz = cm_ugf/1e6
let cm_loop_dc_db = 20*log10(magc[0])
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_loop_dc_db = $&cm_loop_dc_db"
.endc
.end
