* KREST model bench: the passives the model reads, at the corner's rfac and cfac
Xlpf 0 0 0 lpf
Xvb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vco_bias
Xtr 0 0 0 0 0 track

.control
set numdgt=17
op
* loop filter: R, C1 on its inner node, C2 on vctrl
let lpf_r = @r.xlpf.r1[resistance]
let lpf_c1 = @c.xlpf.c1[capacitance]
let lpf_c2 = @c.xlpf.c2[capacitance]
* vco_bias's main filter on ivn: Rfn into Cn, Cns and the split's segments
let bias_r = @r.xvb.rfn[resistance]
let bias_cn = @c.xvb.cn[capacitance]
let bias_cns = @c.xvb.cns[capacitance]
let bias_cseg = @c.xvb.csn0[capacitance] + @c.xvb.csn1[capacitance] + @c.xvb.csn2[capacitance] + @c.xvb.csn3[capacitance] + @c.xvb.csn4[capacitance]
* the track's integrating capacitor on vtr
let track_c = @c.xtr.ct[capacitance]
print lpf_r lpf_c1 lpf_c2 bias_r bias_cn bias_cns bias_cseg track_c
quit
.endc
.end
