* switch on-resistance of sc1 and sc2 over the passed voltage

vdd vdd 0 {vdd}
vpass pass 0 0.6

* sc1 signal gate
vsig1 sig1 pass 1m
xsig1n sig1 vdd pass 0 sg13_lv_nmos w=10u l=0.3u ng=2
xsig1p sig1 0 pass vdd sg13_lv_pmos w=20u l=0.3u ng=4

* sc1 top plate
vtop1 top1 pass 1m
xtop1 top1 0 pass vdd sg13_lv_pmos w=20u l=0.13u ng=4

* sc1 references
vrefp1 refp1 pass 1m
xrefp1 refp1 0 pass vdd sg13_lv_pmos w=10u l=0.13u ng=2
vrefn1 refn1 pass 1m
xrefn1 refn1 vdd pass 0 sg13_lv_nmos w=5u l=0.13u ng=1

* sc2 signal and vcm gate
vsig2 sig2 pass 1m
xsig2n sig2 vdd pass 0 sg13_lv_nmos w=6u l=0.3u
xsig2p sig2 0 pass vdd sg13_lv_pmos w=12u l=0.3u ng=2

* sc2 top plate
vtop2 top2 pass 1m
xtop2 top2 0 pass vdd sg13_lv_pmos w=10u l=0.13u ng=2

* sc2 references
vrefp2 refp2 pass 1m
xrefp2 refp2 0 pass vdd sg13_lv_pmos w=3u l=0.13u
vrefn2 refn2 pass 1m
xrefn2 refn2 vdd pass 0 sg13_lv_nmos w=2u l=0.13u

.control
dc vpass 0.3 0.9 0.01

let sig1 = 1m/abs(i(vsig1))
let sig2 = 1m/abs(i(vsig2))
let top1 = 1m/abs(i(vtop1))
let top2 = 1m/abs(i(vtop2))
let refp1 = 1m/abs(i(vrefp1))
let refp2 = 1m/abs(i(vrefp2))
let refn1 = 1m/abs(i(vrefn1))
let refn2 = 1m/abs(i(vrefn2))

* signal gates over 0.3 to 0.9 V, the vcm gate at 0.6 V, top plates at vcmi (0.7 V), references at
* their own level: sweep points 0, 30, 40 and 60 are 0.3, 0.6, 0.7 and 0.9 V
let ron_sig1 = vecmax(sig1)
let ron_top1 = top1[40]
let ron_refp1 = refp1[60]
let ron_refn1 = refn1[0]
let ron_sig2 = vecmax(sig2)
let ron_vcm2 = sig2[30]
let ron_top2 = top2[40]
let ron_refp2 = refp2[60]
let ron_refn2 = refn2[0]

let path1 = ron_sig1 + ron_top1
if ron_refp1 + ron_top1 > path1
  let path1 = ron_refp1 + ron_top1
end
if ron_refn1 + ron_top1 > path1
  let path1 = ron_refn1 + ron_top1
end
let path2 = ron_sig2 + ron_top2
if ron_refp2 + ron_top2 > path2
  let path2 = ron_refp2 + ron_top2
end
if ron_refn2 + ron_top2 > path2
  let path2 = ron_refn2 + ron_top2
end

echo "ron_sig1_ohm = $&ron_sig1"
echo "ron_top1_ohm = $&ron_top1"
echo "ron_refp1_ohm = $&ron_refp1"
echo "ron_refn1_ohm = $&ron_refn1"
echo "ron_path1_ohm = $&path1"
echo "ron_sig2_ohm = $&ron_sig2"
echo "ron_vcm2_ohm = $&ron_vcm2"
echo "ron_top2_ohm = $&ron_top2"
echo "ron_refp2_ohm = $&ron_refp2"
echo "ron_refn2_ohm = $&ron_refn2"
echo "ron_path2_ohm = $&path2"
.endc

.end
