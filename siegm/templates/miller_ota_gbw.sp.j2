* siegm.proof gbw {{ corner }}: miller_ota in the integration-phase network
.lib cornerMOSlv.lib mos_{{ process }}
.lib cornerRES.lib res_{{ passive }}
.lib cornerCAP.lib cap_{{ passive }}
.temp {{ temp }}
.include {{ netlist }}

vdd vdd 0 {{ vdd }}
vcmo vcmo 0 {{ vcmo }}
iref vdd ibias {{ reference }}
xota inp inn outp outn cmfb ibias vdd 0 miller_ota

* TIAN PROBES AT BOTH OUTPUTS
vprobep fbp outp dc 0 ac 1
vproben fbn outn dc 0 ac 1 180
iprobep 0 fbp dc 0 ac 0
iproben 0 fbn dc 0 ac 0 180

* INTEGRATION-PHASE NETWORK
xcip fbp inn cap_cmim w={{ um(ci) }} l={{ um(ci) }}
xcin fbn inp cap_cmim w={{ um(ci) }} l={{ um(ci) }}
xcsp inn sp cap_cmim w={{ um(cs) }} l={{ um(cs) }}
xcsn inp sn cap_cmim w={{ um(cs) }} l={{ um(cs) }}
{%- if switch_ohm > 0 %}
rswp sp vcmo {{ switch_ohm }}
rswn sn vcmo {{ switch_ohm }}
{%- else %}
vswp sp vcmo 0
vswn sn vcmo 0
{%- endif %}
xloadp fbp vcmo cap_cmim w={{ um(load) }} l={{ um(load) }}
xloadn fbn vcmo cap_cmim w={{ um(load) }} l={{ um(load) }}
xsensep fbp cmfb cap_cmim w={{ um(sense) }} l={{ um(sense) }}
xsensen fbn cmfb cap_cmim w={{ um(sense) }} l={{ um(sense) }}

* DC FEEDBACK
* A short at DC and open at every measured frequency; the level shift holds
* the inputs at vcmi while the outputs sit at vcmo.
lfbp fbp shp 1e9
lfbn fbn shn 1e9
vshp shp inn {{ shift }}
vshn shn inp {{ shift }}

* CMFB LAW
* Unity gain around a diode replica of one finger of the PMOS load.
xreplica vref vref vdd vdd {{ replica }}
ireplica vref 0 {{ replica_current }}
bcmfb cmfb 0 v = v(vref) + (v(outp) + v(outn)) / 2 - {{ vcmo }}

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
ac dec {{ points }} {{ start }} {{ stop }}
wrdata voltage.txt v(fbp) i(vprobep) v(inn)
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
ac dec {{ points }} {{ start }} {{ stop }}
wrdata current.txt v(fbp) i(vprobep) v(inn)
echo "runs = 2"
quit 0
.endc
.end
