* Written by tutam bank from the sizes; do not edit
v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p3 lab=IN}
C {ipin.sym} -600 120 0 0 {name=p4 lab=WT[15:0]}
C {ipin.sym} -600 160 0 0 {name=p5 lab=VR}
C {ipin.sym} -600 200 0 0 {name=p6 lab=IREF}
C {ipin.sym} -600 240 0 0 {name=p7 lab=CLK}
C {ipin.sym} -600 280 0 0 {name=p8 lab=RST}
C {ipin.sym} -600 320 0 0 {name=p9 lab=ALLON}
C {ipin.sym} -600 360 0 0 {name=p10 lab=TPREV[1:0]}
C {ipin.sym} -600 400 0 0 {name=p11 lab=TIN}
C {ipin.sym} -600 440 0 0 {name=p12 lab=TNEXT[0]}
C {opin.sym} -600 480 0 0 {name=p13 lab=TOUT}
C {opin.sym} -600 520 0 0 {name=p14 lab=TLAST[1:0]}
C {opin.sym} -600 560 0 0 {name=p15 lab=TFIRST[0]}
C {opin.sym} -600 600 0 0 {name=p16 lab=COL}
T {bias} -300 -160 0 0 0.4 0.4 {}
C {pc_cell.sym} -200 0 0 0 {name=xbias_enable}
C {lab_pin.sym} -200 -100 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -200 100 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -300 -30 0 0 {name=l3 lab=TPREV[0]}
C {lab_pin.sym} -300 -10 0 0 {name=l4 lab=TNEXT[0]}
C {lab_pin.sym} -300 10 0 0 {name=l5 lab=RST}
C {lab_pin.sym} -300 30 0 0 {name=l6 lab=ALLON}
C {lab_pin.sym} -100 0 0 1 {name=l7 lab=BEN}
C {bank_bias.sym} -200 300 0 0 {name=xbias}
C {lab_pin.sym} -200 220 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} -200 380 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} -300 280 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} -300 320 0 0 {name=l11 lab=BEN}
C {lab_pin.sym} -100 300 0 1 {name=l12 lab=VBIAS}
T {slices} 100 -240 0 0 0.4 0.4 {}
C {sca_slice.sym} 200 0 0 0 {name=xslice0}
C {lab_pin.sym} 200 -160 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 200 160 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 80 -110 0 0 {name=l15 lab=IN}
C {lab_pin.sym} 80 -90 0 0 {name=l16 lab=WT[0]}
C {lab_pin.sym} 80 -70 0 0 {name=l17 lab=VR}
C {lab_pin.sym} 80 -50 0 0 {name=l18 lab=VBIAS}
C {lab_pin.sym} 80 -10 0 0 {name=l19 lab=CLK}
C {lab_pin.sym} 80 10 0 0 {name=l20 lab=RST}
C {lab_pin.sym} 80 30 0 0 {name=l21 lab=ALLON}
C {lab_pin.sym} 80 70 0 0 {name=l22 lab=TIN}
C {lab_pin.sym} 80 90 0 0 {name=l23 lab=TPREV[1]}
C {lab_pin.sym} 80 110 0 0 {name=l24 lab=T1}
C {lab_pin.sym} 320 70 0 1 {name=l25 lab=T0}
C {lab_pin.sym} 320 -110 0 1 {name=l26 lab=COL}
C {sca_slice.sym} 520 0 0 0 {name=xslice1}
C {lab_pin.sym} 520 -160 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 520 160 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 400 -110 0 0 {name=l29 lab=IN}
C {lab_pin.sym} 400 -90 0 0 {name=l30 lab=WT[1]}
C {lab_pin.sym} 400 -70 0 0 {name=l31 lab=VR}
C {lab_pin.sym} 400 -50 0 0 {name=l32 lab=VBIAS}
C {lab_pin.sym} 400 -10 0 0 {name=l33 lab=CLK}
C {lab_pin.sym} 400 10 0 0 {name=l34 lab=RST}
C {lab_pin.sym} 400 30 0 0 {name=l35 lab=ALLON}
C {lab_pin.sym} 400 70 0 0 {name=l36 lab=T0}
C {lab_pin.sym} 400 90 0 0 {name=l37 lab=T0}
C {lab_pin.sym} 400 110 0 0 {name=l38 lab=T2}
C {lab_pin.sym} 640 70 0 1 {name=l39 lab=T1}
C {lab_pin.sym} 640 -110 0 1 {name=l40 lab=COL}
C {sca_slice.sym} 840 0 0 0 {name=xslice2}
C {lab_pin.sym} 840 -160 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 840 160 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 720 -110 0 0 {name=l43 lab=IN}
C {lab_pin.sym} 720 -90 0 0 {name=l44 lab=WT[2]}
C {lab_pin.sym} 720 -70 0 0 {name=l45 lab=VR}
C {lab_pin.sym} 720 -50 0 0 {name=l46 lab=VBIAS}
C {lab_pin.sym} 720 -10 0 0 {name=l47 lab=CLK}
C {lab_pin.sym} 720 10 0 0 {name=l48 lab=RST}
C {lab_pin.sym} 720 30 0 0 {name=l49 lab=ALLON}
C {lab_pin.sym} 720 70 0 0 {name=l50 lab=T1}
C {lab_pin.sym} 720 90 0 0 {name=l51 lab=T1}
C {lab_pin.sym} 720 110 0 0 {name=l52 lab=T3}
C {lab_pin.sym} 960 70 0 1 {name=l53 lab=T2}
C {lab_pin.sym} 960 -110 0 1 {name=l54 lab=COL}
C {sca_slice.sym} 1160 0 0 0 {name=xslice3}
C {lab_pin.sym} 1160 -160 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1160 160 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 1040 -110 0 0 {name=l57 lab=IN}
C {lab_pin.sym} 1040 -90 0 0 {name=l58 lab=WT[3]}
C {lab_pin.sym} 1040 -70 0 0 {name=l59 lab=VR}
C {lab_pin.sym} 1040 -50 0 0 {name=l60 lab=VBIAS}
C {lab_pin.sym} 1040 -10 0 0 {name=l61 lab=CLK}
C {lab_pin.sym} 1040 10 0 0 {name=l62 lab=RST}
C {lab_pin.sym} 1040 30 0 0 {name=l63 lab=ALLON}
C {lab_pin.sym} 1040 70 0 0 {name=l64 lab=T2}
C {lab_pin.sym} 1040 90 0 0 {name=l65 lab=T2}
C {lab_pin.sym} 1040 110 0 0 {name=l66 lab=T4}
C {lab_pin.sym} 1280 70 0 1 {name=l67 lab=T3}
C {lab_pin.sym} 1280 -110 0 1 {name=l68 lab=COL}
C {sca_slice.sym} 1480 0 0 0 {name=xslice4}
C {lab_pin.sym} 1480 -160 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1480 160 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1360 -110 0 0 {name=l71 lab=IN}
C {lab_pin.sym} 1360 -90 0 0 {name=l72 lab=WT[4]}
C {lab_pin.sym} 1360 -70 0 0 {name=l73 lab=VR}
C {lab_pin.sym} 1360 -50 0 0 {name=l74 lab=VBIAS}
C {lab_pin.sym} 1360 -10 0 0 {name=l75 lab=CLK}
C {lab_pin.sym} 1360 10 0 0 {name=l76 lab=RST}
C {lab_pin.sym} 1360 30 0 0 {name=l77 lab=ALLON}
C {lab_pin.sym} 1360 70 0 0 {name=l78 lab=T3}
C {lab_pin.sym} 1360 90 0 0 {name=l79 lab=T3}
C {lab_pin.sym} 1360 110 0 0 {name=l80 lab=T5}
C {lab_pin.sym} 1600 70 0 1 {name=l81 lab=T4}
C {lab_pin.sym} 1600 -110 0 1 {name=l82 lab=COL}
C {sca_slice.sym} 1800 0 0 0 {name=xslice5}
C {lab_pin.sym} 1800 -160 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 1800 160 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 1680 -110 0 0 {name=l85 lab=IN}
C {lab_pin.sym} 1680 -90 0 0 {name=l86 lab=WT[5]}
C {lab_pin.sym} 1680 -70 0 0 {name=l87 lab=VR}
C {lab_pin.sym} 1680 -50 0 0 {name=l88 lab=VBIAS}
C {lab_pin.sym} 1680 -10 0 0 {name=l89 lab=CLK}
C {lab_pin.sym} 1680 10 0 0 {name=l90 lab=RST}
C {lab_pin.sym} 1680 30 0 0 {name=l91 lab=ALLON}
C {lab_pin.sym} 1680 70 0 0 {name=l92 lab=T4}
C {lab_pin.sym} 1680 90 0 0 {name=l93 lab=T4}
C {lab_pin.sym} 1680 110 0 0 {name=l94 lab=T6}
C {lab_pin.sym} 1920 70 0 1 {name=l95 lab=T5}
C {lab_pin.sym} 1920 -110 0 1 {name=l96 lab=COL}
C {sca_slice.sym} 2120 0 0 0 {name=xslice6}
C {lab_pin.sym} 2120 -160 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 2120 160 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 2000 -110 0 0 {name=l99 lab=IN}
C {lab_pin.sym} 2000 -90 0 0 {name=l100 lab=WT[6]}
C {lab_pin.sym} 2000 -70 0 0 {name=l101 lab=VR}
C {lab_pin.sym} 2000 -50 0 0 {name=l102 lab=VBIAS}
C {lab_pin.sym} 2000 -10 0 0 {name=l103 lab=CLK}
C {lab_pin.sym} 2000 10 0 0 {name=l104 lab=RST}
C {lab_pin.sym} 2000 30 0 0 {name=l105 lab=ALLON}
C {lab_pin.sym} 2000 70 0 0 {name=l106 lab=T5}
C {lab_pin.sym} 2000 90 0 0 {name=l107 lab=T5}
C {lab_pin.sym} 2000 110 0 0 {name=l108 lab=T7}
C {lab_pin.sym} 2240 70 0 1 {name=l109 lab=T6}
C {lab_pin.sym} 2240 -110 0 1 {name=l110 lab=COL}
C {sca_slice.sym} 2440 0 0 0 {name=xslice7}
C {lab_pin.sym} 2440 -160 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 2440 160 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 2320 -110 0 0 {name=l113 lab=IN}
C {lab_pin.sym} 2320 -90 0 0 {name=l114 lab=WT[7]}
C {lab_pin.sym} 2320 -70 0 0 {name=l115 lab=VR}
C {lab_pin.sym} 2320 -50 0 0 {name=l116 lab=VBIAS}
C {lab_pin.sym} 2320 -10 0 0 {name=l117 lab=CLK}
C {lab_pin.sym} 2320 10 0 0 {name=l118 lab=RST}
C {lab_pin.sym} 2320 30 0 0 {name=l119 lab=ALLON}
C {lab_pin.sym} 2320 70 0 0 {name=l120 lab=T6}
C {lab_pin.sym} 2320 90 0 0 {name=l121 lab=T6}
C {lab_pin.sym} 2320 110 0 0 {name=l122 lab=T8}
C {lab_pin.sym} 2560 70 0 1 {name=l123 lab=T7}
C {lab_pin.sym} 2560 -110 0 1 {name=l124 lab=COL}
C {sca_slice.sym} 2760 0 0 0 {name=xslice8}
C {lab_pin.sym} 2760 -160 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 2760 160 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 2640 -110 0 0 {name=l127 lab=IN}
C {lab_pin.sym} 2640 -90 0 0 {name=l128 lab=WT[8]}
C {lab_pin.sym} 2640 -70 0 0 {name=l129 lab=VR}
C {lab_pin.sym} 2640 -50 0 0 {name=l130 lab=VBIAS}
C {lab_pin.sym} 2640 -10 0 0 {name=l131 lab=CLK}
C {lab_pin.sym} 2640 10 0 0 {name=l132 lab=RST}
C {lab_pin.sym} 2640 30 0 0 {name=l133 lab=ALLON}
C {lab_pin.sym} 2640 70 0 0 {name=l134 lab=T7}
C {lab_pin.sym} 2640 90 0 0 {name=l135 lab=T7}
C {lab_pin.sym} 2640 110 0 0 {name=l136 lab=T9}
C {lab_pin.sym} 2880 70 0 1 {name=l137 lab=T8}
C {lab_pin.sym} 2880 -110 0 1 {name=l138 lab=COL}
C {sca_slice.sym} 3080 0 0 0 {name=xslice9}
C {lab_pin.sym} 3080 -160 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 3080 160 0 0 {name=l140 lab=VSS}
C {lab_pin.sym} 2960 -110 0 0 {name=l141 lab=IN}
C {lab_pin.sym} 2960 -90 0 0 {name=l142 lab=WT[9]}
C {lab_pin.sym} 2960 -70 0 0 {name=l143 lab=VR}
C {lab_pin.sym} 2960 -50 0 0 {name=l144 lab=VBIAS}
C {lab_pin.sym} 2960 -10 0 0 {name=l145 lab=CLK}
C {lab_pin.sym} 2960 10 0 0 {name=l146 lab=RST}
C {lab_pin.sym} 2960 30 0 0 {name=l147 lab=ALLON}
C {lab_pin.sym} 2960 70 0 0 {name=l148 lab=T8}
C {lab_pin.sym} 2960 90 0 0 {name=l149 lab=T8}
C {lab_pin.sym} 2960 110 0 0 {name=l150 lab=T10}
C {lab_pin.sym} 3200 70 0 1 {name=l151 lab=T9}
C {lab_pin.sym} 3200 -110 0 1 {name=l152 lab=COL}
C {sca_slice.sym} 3400 0 0 0 {name=xslice10}
C {lab_pin.sym} 3400 -160 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 3400 160 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 3280 -110 0 0 {name=l155 lab=IN}
C {lab_pin.sym} 3280 -90 0 0 {name=l156 lab=WT[10]}
C {lab_pin.sym} 3280 -70 0 0 {name=l157 lab=VR}
C {lab_pin.sym} 3280 -50 0 0 {name=l158 lab=VBIAS}
C {lab_pin.sym} 3280 -10 0 0 {name=l159 lab=CLK}
C {lab_pin.sym} 3280 10 0 0 {name=l160 lab=RST}
C {lab_pin.sym} 3280 30 0 0 {name=l161 lab=ALLON}
C {lab_pin.sym} 3280 70 0 0 {name=l162 lab=T9}
C {lab_pin.sym} 3280 90 0 0 {name=l163 lab=T9}
C {lab_pin.sym} 3280 110 0 0 {name=l164 lab=T11}
C {lab_pin.sym} 3520 70 0 1 {name=l165 lab=T10}
C {lab_pin.sym} 3520 -110 0 1 {name=l166 lab=COL}
C {sca_slice.sym} 3720 0 0 0 {name=xslice11}
C {lab_pin.sym} 3720 -160 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 3720 160 0 0 {name=l168 lab=VSS}
C {lab_pin.sym} 3600 -110 0 0 {name=l169 lab=IN}
C {lab_pin.sym} 3600 -90 0 0 {name=l170 lab=WT[11]}
C {lab_pin.sym} 3600 -70 0 0 {name=l171 lab=VR}
C {lab_pin.sym} 3600 -50 0 0 {name=l172 lab=VBIAS}
C {lab_pin.sym} 3600 -10 0 0 {name=l173 lab=CLK}
C {lab_pin.sym} 3600 10 0 0 {name=l174 lab=RST}
C {lab_pin.sym} 3600 30 0 0 {name=l175 lab=ALLON}
C {lab_pin.sym} 3600 70 0 0 {name=l176 lab=T10}
C {lab_pin.sym} 3600 90 0 0 {name=l177 lab=T10}
C {lab_pin.sym} 3600 110 0 0 {name=l178 lab=T12}
C {lab_pin.sym} 3840 70 0 1 {name=l179 lab=T11}
C {lab_pin.sym} 3840 -110 0 1 {name=l180 lab=COL}
C {sca_slice.sym} 4040 0 0 0 {name=xslice12}
C {lab_pin.sym} 4040 -160 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 4040 160 0 0 {name=l182 lab=VSS}
C {lab_pin.sym} 3920 -110 0 0 {name=l183 lab=IN}
C {lab_pin.sym} 3920 -90 0 0 {name=l184 lab=WT[12]}
C {lab_pin.sym} 3920 -70 0 0 {name=l185 lab=VR}
C {lab_pin.sym} 3920 -50 0 0 {name=l186 lab=VBIAS}
C {lab_pin.sym} 3920 -10 0 0 {name=l187 lab=CLK}
C {lab_pin.sym} 3920 10 0 0 {name=l188 lab=RST}
C {lab_pin.sym} 3920 30 0 0 {name=l189 lab=ALLON}
C {lab_pin.sym} 3920 70 0 0 {name=l190 lab=T11}
C {lab_pin.sym} 3920 90 0 0 {name=l191 lab=T11}
C {lab_pin.sym} 3920 110 0 0 {name=l192 lab=T13}
C {lab_pin.sym} 4160 70 0 1 {name=l193 lab=T12}
C {lab_pin.sym} 4160 -110 0 1 {name=l194 lab=COL}
C {sca_slice.sym} 4360 0 0 0 {name=xslice13}
C {lab_pin.sym} 4360 -160 0 0 {name=l195 lab=VDD}
C {lab_pin.sym} 4360 160 0 0 {name=l196 lab=VSS}
C {lab_pin.sym} 4240 -110 0 0 {name=l197 lab=IN}
C {lab_pin.sym} 4240 -90 0 0 {name=l198 lab=WT[13]}
C {lab_pin.sym} 4240 -70 0 0 {name=l199 lab=VR}
C {lab_pin.sym} 4240 -50 0 0 {name=l200 lab=VBIAS}
C {lab_pin.sym} 4240 -10 0 0 {name=l201 lab=CLK}
C {lab_pin.sym} 4240 10 0 0 {name=l202 lab=RST}
C {lab_pin.sym} 4240 30 0 0 {name=l203 lab=ALLON}
C {lab_pin.sym} 4240 70 0 0 {name=l204 lab=T12}
C {lab_pin.sym} 4240 90 0 0 {name=l205 lab=T12}
C {lab_pin.sym} 4240 110 0 0 {name=l206 lab=T14}
C {lab_pin.sym} 4480 70 0 1 {name=l207 lab=T13}
C {lab_pin.sym} 4480 -110 0 1 {name=l208 lab=COL}
C {sca_slice.sym} 4680 0 0 0 {name=xslice14}
C {lab_pin.sym} 4680 -160 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 4680 160 0 0 {name=l210 lab=VSS}
C {lab_pin.sym} 4560 -110 0 0 {name=l211 lab=IN}
C {lab_pin.sym} 4560 -90 0 0 {name=l212 lab=WT[14]}
C {lab_pin.sym} 4560 -70 0 0 {name=l213 lab=VR}
C {lab_pin.sym} 4560 -50 0 0 {name=l214 lab=VBIAS}
C {lab_pin.sym} 4560 -10 0 0 {name=l215 lab=CLK}
C {lab_pin.sym} 4560 10 0 0 {name=l216 lab=RST}
C {lab_pin.sym} 4560 30 0 0 {name=l217 lab=ALLON}
C {lab_pin.sym} 4560 70 0 0 {name=l218 lab=T13}
C {lab_pin.sym} 4560 90 0 0 {name=l219 lab=T13}
C {lab_pin.sym} 4560 110 0 0 {name=l220 lab=TOUT}
C {lab_pin.sym} 4800 70 0 1 {name=l221 lab=T14}
C {lab_pin.sym} 4800 -110 0 1 {name=l222 lab=COL}
C {sca_slice.sym} 5000 0 0 0 {name=xslice15}
C {lab_pin.sym} 5000 -160 0 0 {name=l223 lab=VDD}
C {lab_pin.sym} 5000 160 0 0 {name=l224 lab=VSS}
C {lab_pin.sym} 4880 -110 0 0 {name=l225 lab=IN}
C {lab_pin.sym} 4880 -90 0 0 {name=l226 lab=WT[15]}
C {lab_pin.sym} 4880 -70 0 0 {name=l227 lab=VR}
C {lab_pin.sym} 4880 -50 0 0 {name=l228 lab=VBIAS}
C {lab_pin.sym} 4880 -10 0 0 {name=l229 lab=CLK}
C {lab_pin.sym} 4880 10 0 0 {name=l230 lab=RST}
C {lab_pin.sym} 4880 30 0 0 {name=l231 lab=ALLON}
C {lab_pin.sym} 4880 70 0 0 {name=l232 lab=T14}
C {lab_pin.sym} 4880 90 0 0 {name=l233 lab=T14}
C {lab_pin.sym} 4880 110 0 0 {name=l234 lab=TNEXT[0]}
C {lab_pin.sym} 5120 70 0 1 {name=l235 lab=TOUT}
C {lab_pin.sym} 5120 -110 0 1 {name=l236 lab=COL}
T {token outputs} 100 360 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 500 0 0 {name=MLAST0_1P
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 530 0 1 {name=l237 lab=LAST0_B}
C {lab_pin.sym} 180 500 0 0 {name=l238 lab=T14}
C {lab_pin.sym} 220 470 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 220 500 0 1 {name=l240 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 620 0 0 {name=MLAST0_1N
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 590 0 1 {name=l241 lab=LAST0_B}
C {lab_pin.sym} 180 620 0 0 {name=l242 lab=T14}
C {lab_pin.sym} 220 650 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 220 620 0 1 {name=l244 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 500 0 0 {name=MLAST0_2P
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=l245 lab=TLAST[0]}
C {lab_pin.sym} 380 500 0 0 {name=l246 lab=LAST0_B}
C {lab_pin.sym} 420 470 0 1 {name=l247 lab=VDD}
C {lab_pin.sym} 420 500 0 1 {name=l248 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 620 0 0 {name=MLAST0_2N
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 420 590 0 1 {name=l249 lab=TLAST[0]}
C {lab_pin.sym} 380 620 0 0 {name=l250 lab=LAST0_B}
C {lab_pin.sym} 420 650 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 420 620 0 1 {name=l252 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 500 0 0 {name=MLAST1_1P
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=l253 lab=LAST1_B}
C {lab_pin.sym} 580 500 0 0 {name=l254 lab=TOUT}
C {lab_pin.sym} 620 470 0 1 {name=l255 lab=VDD}
C {lab_pin.sym} 620 500 0 1 {name=l256 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 620 0 0 {name=MLAST1_1N
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 620 590 0 1 {name=l257 lab=LAST1_B}
C {lab_pin.sym} 580 620 0 0 {name=l258 lab=TOUT}
C {lab_pin.sym} 620 650 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 620 620 0 1 {name=l260 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 500 0 0 {name=MLAST1_2P
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 820 530 0 1 {name=l261 lab=TLAST[1]}
C {lab_pin.sym} 780 500 0 0 {name=l262 lab=LAST1_B}
C {lab_pin.sym} 820 470 0 1 {name=l263 lab=VDD}
C {lab_pin.sym} 820 500 0 1 {name=l264 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 620 0 0 {name=MLAST1_2N
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 820 590 0 1 {name=l265 lab=TLAST[1]}
C {lab_pin.sym} 780 620 0 0 {name=l266 lab=LAST1_B}
C {lab_pin.sym} 820 650 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 820 620 0 1 {name=l268 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 500 0 0 {name=MFIRST0_1P
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1020 530 0 1 {name=l269 lab=FIRST0_B}
C {lab_pin.sym} 980 500 0 0 {name=l270 lab=T0}
C {lab_pin.sym} 1020 470 0 1 {name=l271 lab=VDD}
C {lab_pin.sym} 1020 500 0 1 {name=l272 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 620 0 0 {name=MFIRST0_1N
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1020 590 0 1 {name=l273 lab=FIRST0_B}
C {lab_pin.sym} 980 620 0 0 {name=l274 lab=T0}
C {lab_pin.sym} 1020 650 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 1020 620 0 1 {name=l276 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 500 0 0 {name=MFIRST0_2P
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l277 lab=TFIRST[0]}
C {lab_pin.sym} 1180 500 0 0 {name=l278 lab=FIRST0_B}
C {lab_pin.sym} 1220 470 0 1 {name=l279 lab=VDD}
C {lab_pin.sym} 1220 500 0 1 {name=l280 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 620 0 0 {name=MFIRST0_2N
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1220 590 0 1 {name=l281 lab=TFIRST[0]}
C {lab_pin.sym} 1180 620 0 0 {name=l282 lab=FIRST0_B}
C {lab_pin.sym} 1220 650 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 1220 620 0 1 {name=l284 lab=VSS}
