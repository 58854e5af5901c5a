# SG13G2 minimum layout rules drawn by the AGLET generators

kit = "nokit"

[[rule]]
name = "Act.a"
kind = "width"
layers = ["Activ"]
value = 0.15
cite = "SG13G2 Layout Rules, section 5.5, Act.a"
key = "Act_a"

[[rule]]
name = "Act.b"
kind = "space"
layers = ["Activ"]
value = 0.21
cite = "SG13G2 Layout Rules, section 5.5, Act.b"
key = "Act_b"

[[rule]]
name = "Gat.a"
kind = "width"
layers = ["GatPoly"]
value = 0.13
cite = "SG13G2 Layout Rules, section 5.8, Gat.a"
key = "Gat_a"

[[rule]]
name = "Gat.a1"
kind = "width"
layers = ["GatPoly"]
value = 0.13
cite = "SG13G2 Layout Rules, section 5.8, Gat.a1"
key = "Gat_a1"
form = "nfet"
note = "Gate length of a 1.2 V NFET"

[[rule]]
name = "Gat.a2"
kind = "width"
layers = ["GatPoly"]
value = 0.13
cite = "SG13G2 Layout Rules, section 5.8, Gat.a2"
key = "Gat_a2"
form = "pfet"
note = "Gate length of a 1.2 V PFET"

[[rule]]
name = "Gat.b"
kind = "space"
layers = ["GatPoly"]
value = 0.18
cite = "SG13G2 Layout Rules, section 5.8, Gat.b"
key = "Gat_b"

[[rule]]
name = "Gat.c"
kind = "extension"
layers = ["GatPoly", "Activ"]
value = 0.18
cite = "SG13G2 Layout Rules, section 5.8, Gat.c"
key = "Gat_c"
note = "Gate end cap"

[[rule]]
name = "Gat.d"
kind = "space"
layers = ["GatPoly", "Activ"]
value = 0.07
cite = "SG13G2 Layout Rules, section 5.8, Gat.d"
key = "Gat_d"

[[rule]]
name = "Gat.e"
kind = "area"
layers = ["GatPoly"]
value = 0.09
cite = "SG13G2 Layout Rules, section 5.8, Gat.e"
key = "Gat_e"

[[rule]]
name = "Cnt.a"
kind = "width"
layers = ["Cont"]
value = 0.16
cite = "SG13G2 Layout Rules, section 5.14, Cnt.a"
key = "Cnt_a"
note = "Minimum and maximum"

[[rule]]
name = "Cnt.b"
kind = "space"
layers = ["Cont"]
value = 0.18
cite = "SG13G2 Layout Rules, section 5.14, Cnt.b"
key = "Cnt_b"

[[rule]]
name = "Cnt.c"
kind = "enclosure"
layers = ["Activ", "Cont"]
value = 0.07
cite = "SG13G2 Layout Rules, section 5.14, Cnt.c"
key = "Cnt_c"

[[rule]]
name = "Cnt.d"
kind = "enclosure"
layers = ["GatPoly", "Cont"]
value = 0.07
cite = "SG13G2 Layout Rules, section 5.14, Cnt.d"
key = "Cnt_d"

[[rule]]
name = "Cnt.e"
kind = "space"
layers = ["Cont", "Activ"]
value = 0.14
cite = "SG13G2 Layout Rules, section 5.14, Cnt.e"
key = "Cnt_e"
note = "Cont on GatPoly"

[[rule]]
name = "Cnt.f"
kind = "space"
layers = ["Cont", "GatPoly"]
value = 0.11
cite = "SG13G2 Layout Rules, section 5.14, Cnt.f"
key = "Cnt_f"
note = "Cont on Activ"

[[rule]]
name = "Cnt.g1"
kind = "space"
layers = ["pSD", "Cont"]
value = 0.09
cite = "SG13G2 Layout Rules, section 5.14, Cnt.g1"
key = "Cnt_g1"
note = "Cont on N+ Activ"

[[rule]]
name = "Cnt.g2"
kind = "overlap"
layers = ["pSD", "Cont"]
value = 0.09
cite = "SG13G2 Layout Rules, section 5.14, Cnt.g2"
key = "Cnt_g2"
note = "Cont on P+ Activ"

[[rule]]
name = "pSD.b"
kind = "space"
layers = ["pSD"]
value = 0.31
cite = "SG13G2 Layout Rules, section 5.10, pSD.b"
key = "pSD_b"

[[rule]]
name = "pSD.c"
kind = "enclosure"
layers = ["pSD", "Activ"]
value = 0.18
cite = "SG13G2 Layout Rules, section 5.10, pSD.c"
key = "pSD_c"
form = "nwell"
note = "P+ Activ in NWell"

[[rule]]
name = "pSD.c1"
kind = "enclosure"
layers = ["pSD", "Activ"]
value = 0.03
cite = "SG13G2 Layout Rules, section 5.10, pSD.c1"
key = "pSD_c1"
form = "pwell"
note = "P+ Activ in PWell"

[[rule]]
name = "pSD.d"
kind = "space"
layers = ["pSD", "Activ"]
value = 0.18
cite = "SG13G2 Layout Rules, section 5.10, pSD.d"
key = "pSD_d"
form = "pwell"
note = "N+ Activ in PWell"

[[rule]]
name = "pSD.d1"
kind = "space"
layers = ["pSD", "Activ"]
value = 0.03
cite = "SG13G2 Layout Rules, section 5.10, pSD.d1"
key = "pSD_d1"
form = "nwell"
note = "N+ Activ in NWell"

[[rule]]
name = "pSD.i"
kind = "enclosure"
layers = ["pSD", "GatPoly"]
value = 0.3
cite = "SG13G2 Layout Rules, section 5.10, pSD.i"
key = "pSD_i"
form = "pfet"
note = "PFET gate, not inside ThickGateOx"

[[rule]]
name = "pSD.j"
kind = "space"
layers = ["pSD", "GatPoly"]
value = 0.3
cite = "SG13G2 Layout Rules, section 5.10, pSD.j"
key = "pSD_j"
form = "nfet"
note = "NFET gate, not inside ThickGateOx"

[[rule]]
name = "NW.c"
kind = "enclosure"
layers = ["NWell", "Activ"]
value = 0.31
cite = "SG13G2 Layout Rules, section 5.1, NW.c"
key = "NW_c"
form = "pplus"
note = "P+ Activ, not inside ThickGateOx"

[[rule]]
name = "NW.d"
kind = "space"
layers = ["NWell", "Activ"]
value = 0.31
cite = "SG13G2 Layout Rules, section 5.1, NW.d"
key = "NW_d"
form = "nplus"
note = "External N+ Activ, not inside ThickGateOx"

[[rule]]
name = "NW.e"
kind = "enclosure"
layers = ["NWell", "Activ"]
value = 0.24
cite = "SG13G2 Layout Rules, section 5.1, NW.e"
key = "NW_e"
form = "ntie"
note = "NWell tie in N+ Activ, not inside ThickGateOx"

[[rule]]
name = "NW.f"
kind = "space"
layers = ["NWell", "Activ"]
value = 0.24
cite = "SG13G2 Layout Rules, section 5.1, NW.f"
key = "NW_f"
form = "ptap"
note = "Substrate tie in P+ Activ, not inside ThickGateOx"

[[rule]]
name = "M1.a"
kind = "width"
layers = ["Metal1"]
value = 0.16
cite = "SG13G2 Layout Rules, section 5.16, M1.a"
key = "M1_a"

[[rule]]
name = "M1.b"
kind = "space"
layers = ["Metal1"]
value = 0.18
cite = "SG13G2 Layout Rules, section 5.16, M1.b"
key = "M1_b"

[[rule]]
name = "M1.c1"
kind = "enclosure"
layers = ["Metal1", "Cont"]
value = 0.05
cite = "SG13G2 Layout Rules, section 5.16, M1.c1"
key = "M1_c1"
form = "endcap"
note = "End cap; the other sides may use M1.c"

[[rule]]
name = "M1.d"
kind = "area"
layers = ["Metal1"]
value = 0.09
cite = "SG13G2 Layout Rules, section 5.16, M1.d"
key = "M1_d"

[[rule]]
name = "M1.e"
kind = "space"
layers = ["Metal1"]
value = 0.22
cite = "SG13G2 Layout Rules, section 5.16, M1.e"
key = "M1_e"
form = "wide"
note = "One line wider than 0.3 um, parallel run over 1.0 um"

[[rule]]
name = "V1.a"
kind = "width"
layers = ["Via1"]
value = 0.19
cite = "SG13G2 Layout Rules, section 5.19, V1.a"
key = "V1_a"
note = "Minimum and maximum"

[[rule]]
name = "V1.b"
kind = "space"
layers = ["Via1"]
value = 0.22
cite = "SG13G2 Layout Rules, section 5.19, V1.b"
key = "V1_b"

[[rule]]
name = "V1.c"
kind = "enclosure"
layers = ["Metal1", "Via1"]
value = 0.01
cite = "SG13G2 Layout Rules, section 5.19, V1.c"
key = "V1_c"

[[rule]]
name = "V1.c1"
kind = "enclosure"
layers = ["Metal1", "Via1"]
value = 0.05
cite = "SG13G2 Layout Rules, section 5.19, V1.c1"
key = "V1_c1"
form = "endcap"
note = "End cap; the other sides may use V1.c"

[[rule]]
name = "M2.a"
kind = "width"
layers = ["Metal2"]
value = 0.2
cite = "SG13G2 Layout Rules, section 5.17, M2.a"
key = "Mn_a"

[[rule]]
name = "M2.b"
kind = "space"
layers = ["Metal2"]
value = 0.21
cite = "SG13G2 Layout Rules, section 5.17, M2.b"
key = "Mn_b"

[[rule]]
name = "M2.c"
kind = "enclosure"
layers = ["Metal2", "Via1"]
value = 0.005
cite = "SG13G2 Layout Rules, section 5.17, M2.c"
key = "Mn_c"

[[rule]]
name = "M2.c1"
kind = "enclosure"
layers = ["Metal2", "Via1"]
value = 0.05
cite = "SG13G2 Layout Rules, section 5.17, M2.c1"
no_key = "the rule value file has no Metal2 end cap key (Vn_c1 is the Via2 end cap in Metal2)"
form = "endcap"
note = "End cap; the other sides may use M2.c"

[[rule]]
name = "M2.d"
kind = "area"
layers = ["Metal2"]
value = 0.144
cite = "SG13G2 Layout Rules, section 5.17, M2.d"
key = "Mn_d"
