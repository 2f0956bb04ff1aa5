* siegm.proof settling {{ corner }}: miller_ota in the integration phase, {{ sample }} V differential sample
.lib cornerMOSlv.lib mos_{{ process }}
.lib cornerRES.lib res_{{ passive }}
.lib cornerCAP.lib cap_{{ passive }}
.temp {{ temp }}
.include {{ netlist }}

vdd vdd 0 {{ vdd }}
vcmo vcmo 0 {{ vcmo }}
iref vdd ibias {{ reference }}
xota inp inn outp outn cmfb ibias vdd 0 miller_ota

* INTEGRATION-PHASE NETWORK
xcip outp inn cap_cmim w={{ um(ci) }} l={{ um(ci) }}
xcin outn inp cap_cmim w={{ um(ci) }} l={{ um(ci) }}
xcsp inn sp cap_cmim w={{ um(cs) }} l={{ um(cs) }}
xcsn inp sn cap_cmim w={{ um(cs) }} l={{ um(cs) }}
xloadp outp vcmo cap_cmim w={{ um(load) }} l={{ um(load) }}
xloadn outn vcmo cap_cmim w={{ um(load) }} l={{ um(load) }}
xsensep outp cmfb cap_cmim w={{ um(sense) }} l={{ um(sense) }}
xsensen outn cmfb cap_cmim w={{ um(sense) }} l={{ um(sense) }}

* WIRING
cwip inn 0 {{ wiring_input }}
cwin inp 0 {{ wiring_input }}
cwfp xota.d1 0 {{ wiring_first }}
cwfn xota.d2 0 {{ wiring_first }}
cwop outp 0 {{ wiring_output }}
cwon outn 0 {{ wiring_output }}

* SAMPLE
* Cs holds the sample while the operating point is found, and its input
* plate returns to vcmo through the switch at the step.
rswp sp drvp {{ switch_ohm }}
rswn sn drvn {{ switch_ohm }}
vdrvp drvp 0 pwl(0 {{ high }} {{ step_at }}n {{ high }} {{ step_end }}n {{ vcmo }})
vdrvn drvn 0 pwl(0 {{ low }} {{ step_at }}n {{ low }} {{ step_end }}n {{ vcmo }})

* DC FEEDBACK
* Holds the inputs at vcmi through the level shift for the operating point
* and opens before the step; an inductor would stall the transient.
vshp shp inn {{ shift }}
vshn shn inp {{ shift }}
sfbp outp shp hold 0 feedback
sfbn outn shn hold 0 feedback
vhold hold 0 pwl(0 1 {{ open_at }}n 1 {{ open_end }}n 0)
.model feedback sw vt=0.5 vh=0.1 ron=1 roff=1e15

* CMFB LAW
* Unity gain around a diode replica of one finger of the PMOS load.
xreplica vref vref vdd vdd {{ replica }}
ireplica vref 0 {{ replica_current }}
bcmfb cmfb 0 v = v(vref) + (v(outp) + v(outn)) / 2 - {{ vcmo }}

* An abstol of 10 fA stalled Newton in the leakage of some designs, and
* 1 pA and 0.1 uV still resolve the 5 mV step's band of 5 uV. The
* trapezoidal rule broke into a numerical oscillation late in the run of
* one design, which Gear's method does not.
.options reltol={{ reltol }} abstol=1e-12 vntol=1e-7 chgtol=1e-16 method=gear
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
op
let vcm_in = (v(inp) + v(inn)) / 2
let vcm_out = (v(outp) + v(outn)) / 2
echo "vcm_in = $&vcm_in"
echo "vcm_out = $&vcm_out"
if abs(vcm_in - {{ vcmi }}) > {{ cm_tolerance }}
  echo "bench stopped: input common mode $&vcm_in V is more than {{ cm_tolerance }} V from vcmi"
  quit 1
end
save v(outp) v(outn) @n.xota.xm1.nsg13_lv_pmos[ids] @n.xota.xm2.nsg13_lv_pmos[ids]
tran {{ tstep }}n {{ tstop }}n 0 {{ tstep }}n
linearize v(outp) v(outn) @n.xota.xm1.nsg13_lv_pmos[ids] @n.xota.xm2.nsg13_lv_pmos[ids]
let vod = v(outp) - v(outn)
let steer = (@n.xota.xm1.nsg13_lv_pmos[ids] - @n.xota.xm2.nsg13_lv_pmos[ids]) / (@n.xota.xm1.nsg13_lv_pmos[ids] + @n.xota.xm2.nsg13_lv_pmos[ids])
wrdata step.txt vod steer
let points = length(vod)
echo "points = $&points"
quit 0
.endc
.end
