.subckt output_cap vout vss

* 220 plates of 30 x 30 um, the largest that the kit's MIM generator draws
* 2 fF/um2 on 30.15 x 30.15 um effective gives 1.818 pF each, 400.0 pF in all
xplate0 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate1 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate2 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate3 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate4 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate5 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate6 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate7 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate8 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate9 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate10 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate11 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate12 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate13 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate14 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate15 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate16 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate17 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate18 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate19 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate20 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate21 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate22 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate23 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate24 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate25 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate26 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate27 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate28 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate29 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate30 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate31 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate32 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate33 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate34 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate35 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate36 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate37 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate38 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate39 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate40 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate41 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate42 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate43 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate44 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate45 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate46 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate47 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate48 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate49 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate50 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate51 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate52 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate53 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate54 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate55 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate56 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate57 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate58 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate59 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate60 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate61 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate62 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate63 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate64 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate65 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate66 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate67 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate68 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate69 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate70 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate71 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate72 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate73 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate74 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate75 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate76 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate77 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate78 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate79 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate80 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate81 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate82 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate83 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate84 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate85 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate86 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate87 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate88 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate89 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate90 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate91 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate92 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate93 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate94 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate95 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate96 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate97 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate98 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate99 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate100 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate101 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate102 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate103 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate104 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate105 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate106 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate107 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate108 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate109 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate110 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate111 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate112 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate113 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate114 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate115 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate116 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate117 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate118 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate119 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate120 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate121 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate122 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate123 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate124 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate125 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate126 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate127 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate128 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate129 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate130 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate131 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate132 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate133 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate134 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate135 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate136 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate137 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate138 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate139 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate140 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate141 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate142 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate143 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate144 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate145 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate146 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate147 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate148 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate149 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate150 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate151 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate152 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate153 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate154 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate155 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate156 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate157 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate158 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate159 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate160 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate161 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate162 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate163 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate164 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate165 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate166 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate167 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate168 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate169 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate170 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate171 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate172 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate173 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate174 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate175 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate176 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate177 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate178 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate179 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate180 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate181 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate182 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate183 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate184 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate185 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate186 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate187 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate188 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate189 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate190 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate191 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate192 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate193 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate194 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate195 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate196 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate197 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate198 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate199 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate200 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate201 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate202 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate203 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate204 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate205 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate206 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate207 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate208 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate209 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate210 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate211 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate212 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate213 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate214 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate215 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate216 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate217 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate218 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplate219 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends output_cap
