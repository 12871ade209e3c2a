* Lines of the core's Magic extraction in build/try/adc_tt (signoff sim signoff/cromdac.toml adc --corner tt)
.subckt core vdd vss vinp vinn vrefp vrefn vcmi vcm vcmb vbn vbnc vbp vbpc sump sumn outp outn voutp voutn cmi cmc ph1 ph1n ph1e ph1en ph2 ph2n ap ap_n an an_n bp bp_n bn bn_n
X2 vss vss cap_cmim l=6.4u w=6.4u
X14 xota_f2 sump xota_s xota_s sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X21 sump xmdac_bap cap_cmim l=6.4u w=6.4u
X47 vss vss cap_cmim l=6.4u w=6.4u
X63 sumn xmdac_bfn cap_cmim l=6.4u w=6.4u
X116 xcmfb_a1 xcmfb_b1 cap_cmim l=4.1u w=4.1u
X127 sumn xmdac_bfn cap_cmim l=6.4u w=6.4u
X160 sumn xmdac_bbn cap_cmim l=6.4u w=6.4u
X185 sump xmdac_bfp cap_cmim l=6.4u w=6.4u
X190 xota_z1 outp cap_cmim l=18.6u w=18.6u
X220 sumn xmdac_bfn cap_cmim l=6.4u w=6.4u
X245 voutn cmc cap_cmim l=5.8u w=5.8u
X255 sumn xmdac_ban cap_cmim l=6.4u w=6.4u
X257 sump xmdac_bfp cap_cmim l=6.4u w=6.4u
X290 sumn xmdac_bfn cap_cmim l=6.4u w=6.4u
X295 sump xmdac_bap cap_cmim l=6.4u w=6.4u
X307 sump xmdac_bfp cap_cmim l=6.4u w=6.4u
X328 sumn xmdac_ban cap_cmim l=6.4u w=6.4u
X376 sump xmdac_bfp cap_cmim l=6.4u w=6.4u
X382 sump xmdac_bbp cap_cmim l=6.4u w=6.4u
X403 sumn xmdac_bbn cap_cmim l=6.4u w=6.4u
X404 sump xmdac_bbp cap_cmim l=6.4u w=6.4u
Cw0 an bn 1.815e-17
Cw183 ph1 sumn 2.838e-17
Cw184 ph1 sump 2.845e-17
Cw290 sumn sump 6.3169e-15
Cw295 sumn vss 1.45329e-14
Cw304 sumn xota_s 2.37907e-15
Cw308 sump vss 1.94977e-14
.ends core
