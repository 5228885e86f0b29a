* the LO couplings of the own extracted netlist of the 0.5 um quad's first layout, whose LO gate tracks ran past the e
* nets' tank stacks (design review, finding 25), cut out of it for the extraction check's tests
.subckt shmixer_core vdd vss rf_p rf_n lo_0 lo_90 lo_180 lo_270 if_p if_n e_p e_n cs_p cs_n vb_lo vb_rf vb_bleed
C2 cs_n__label3xn0 g_lo_270__a_24506_19672n7 2.52175e-17
C3 cs_n__label3xn0 g_lo_90__a_25470_19672n7 7.425e-19
C13 cs_n__label3xn228 g_lo_270__a_24506_19672t1 2.52175e-17
C14 cs_n__label3xn228 g_lo_90__a_25470_19672t0 7.425e-19
C24 cs_n__label3xn460 g_lo_270__a_24506_19672t1 2.52175e-17
C25 cs_n__label3xn460 g_lo_90__a_25470_19672t0 7.425e-19
C35 cs_n__label3xn870 g_lo_270__a_24506_19672t1 2.52175e-17
C36 cs_n__label3xn870 g_lo_90__a_25470_19672t0 7.425e-19
C45 cs_p__label2xn0 g_lo_270__a_24506_19672n7 1.0075e-18
C46 cs_p__label2xn0 g_lo_90__a_25470_19672n7 7.425e-19
C55 cs_p__label2xn227 g_lo_270__a_24506_19672t1 1.0075e-18
C56 cs_p__label2xn227 g_lo_90__a_25470_19672t0 7.425e-19
C65 cs_p__label2xn465 g_lo_270__a_24506_19672t1 1.0075e-18
C66 cs_p__label2xn465 g_lo_90__a_25470_19672t0 7.425e-19
C75 cs_p__label2xn871 g_lo_270__a_24506_19672t1 1.0075e-18
C76 cs_p__label2xn871 g_lo_90__a_25470_19672t0 7.425e-19
C85 e_n__label1xn18 g_lo_0__a_4787_11202n7 3.16978e-16
C86 e_n__label1xn18 g_lo_180__a_10861_11202n7 3.964e-17
C87 e_n__label1xn18 g_lo_270__a_24506_19672n7 9.0497e-16
C88 e_n__label1xn18 g_lo_90__a_25470_19672n7 3.99085e-16
C95 e_n__label1xt16 g_lo_0__a_4787_11202t0 9.50933e-16
C96 e_n__label1xt16 g_lo_180__a_10861_11202t0 1.1892e-16
C97 e_n__label1xt16 g_lo_270__a_24506_19672t1 2.71491e-15
C98 e_n__label1xt16 g_lo_90__a_25470_19672t0 1.19726e-15
C106 e_p__label0xn18 g_lo_0__a_4787_11202n7 9.181e-16
C107 e_p__label0xn18 g_lo_180__a_10861_11202n7 3.62103e-16
C108 e_p__label0xn18 g_lo_270__a_24506_19672n7 3.16978e-16
C109 e_p__label0xn18 g_lo_90__a_25470_19672n7 3.964e-17
C116 e_p__label0xt16 g_lo_0__a_4787_11202t0 2.7543e-15
C117 e_p__label0xt16 g_lo_180__a_10861_11202t0 1.08631e-15
C118 e_p__label0xt16 g_lo_270__a_24506_19672t1 9.50933e-16
C119 e_p__label0xt16 g_lo_90__a_25470_19672t0 1.1892e-16
C130 g_lo_0__a_4787_11202n7 g_lo_180__a_10861_11202n7 3.68137e-15
C131 g_lo_0__a_4787_11202n7 g_lo_270__a_24506_19672n7 3.097e-16
C132 g_lo_0__a_4787_11202n7 g_lo_90__a_25470_19672n7 1.06253e-16
C133 g_lo_0__a_4787_11202n7 g_rf_n__a_15101_20972n8 6.4775e-18
C134 g_lo_0__a_4787_11202n7 g_rf_p__a_13209_20972n8 5.59425e-17
C135 g_lo_0__a_4787_11202n7 if_p__label4xn16 4.36075e-17
C136 g_lo_0__a_4787_11202n7 lo_0__label7xt0 5.21608e-16
C137 g_lo_0__a_4787_11202n7 lo_180__label9xt0 1.6385e-17
C138 g_lo_0__a_4787_11202n7 net_23_935_56_44 1.2105e-17
C139 g_lo_0__a_4787_11202n7 vb_bleed__label6xn26 1.8125e-18
C140 g_lo_0__a_4787_11202n7 vb_lo__label13xn14 1.05745e-16
C141 g_lo_0__a_4787_11202n7 vdd__label15xn1696 2.2625e-18
C142 g_lo_0__a_4787_11202n7 vss 6.79255e-15
C143 g_lo_0__a_4787_11202t0 g_lo_180__a_10861_11202t0 1.10441e-14
C144 g_lo_0__a_4787_11202t0 g_lo_270__a_24506_19672t1 9.291e-16
C145 g_lo_0__a_4787_11202t0 g_lo_90__a_25470_19672t0 3.18758e-16
C146 g_lo_0__a_4787_11202t0 g_rf_n__a_15101_20972t0 1.94325e-17
C147 g_lo_0__a_4787_11202t0 g_rf_p__a_13209_20972t1 1.67828e-16
C148 g_lo_0__a_4787_11202t0 if_p__label4xt105 8.7215e-17
C149 g_lo_0__a_4787_11202t0 if_p__label4xt13 4.36075e-17
C150 g_lo_0__a_4787_11202t0 lo_0__label7xt0 1.56482e-15
C151 g_lo_0__a_4787_11202t0 lo_180__label9xt0 4.9155e-17
C152 g_lo_0__a_4787_11202t0 net_23_935_56_44 3.6315e-17
C153 g_lo_0__a_4787_11202t0 vb_bleed__label6xt1 1.8125e-18
C154 g_lo_0__a_4787_11202t0 vb_bleed__label6xt4 1.8125e-18
C155 g_lo_0__a_4787_11202t0 vb_bleed__label6xt8 1.8125e-18
C156 g_lo_0__a_4787_11202t0 vb_lo__label13xn15 1.05745e-16
C157 g_lo_0__a_4787_11202t0 vb_lo__label13xn16 1.05745e-16
C158 g_lo_0__a_4787_11202t0 vb_lo__label13xn17 1.05745e-16
C159 g_lo_0__a_4787_11202t0 vdd__label15xt0 2.2625e-18
C160 g_lo_0__a_4787_11202t0 vdd__label15xt33 4.525e-18
C161 g_lo_0__a_4787_11202t0 vss 2.03777e-14
C162 g_lo_180__a_10861_11202n7 g_lo_270__a_24506_19672n7 1.06253e-16
C163 g_lo_180__a_10861_11202n7 g_lo_90__a_25470_19672n7 1.91788e-16
C164 g_lo_180__a_10861_11202n7 g_rf_n__a_15101_20972n8 6.36e-18
C165 g_lo_180__a_10861_11202n7 g_rf_p__a_13209_20972n8 5.64975e-16
C166 g_lo_180__a_10861_11202n7 if_p__label4xn16 1.55378e-16
C167 g_lo_180__a_10861_11202n7 lo_0__label7xt0 1.6385e-17
C168 g_lo_180__a_10861_11202n7 lo_180__label9xt0 5.21608e-16
C169 g_lo_180__a_10861_11202n7 net_54_305_56_44 1.2105e-17
C170 g_lo_180__a_10861_11202n7 rf_p__label11xt0 1.90375e-17
C171 g_lo_180__a_10861_11202n7 vb_bleed__label6xn26 1.68e-18
C172 g_lo_180__a_10861_11202n7 vb_lo__label13xn14 7.60825e-17
C173 g_lo_180__a_10861_11202n7 vdd__label15xn1696 3.2025e-18
C174 g_lo_180__a_10861_11202n7 vss 8.90437e-15
C175 g_lo_180__a_10861_11202t0 g_lo_270__a_24506_19672t1 3.18758e-16
C176 g_lo_180__a_10861_11202t0 g_lo_90__a_25470_19672t0 5.75363e-16
C177 g_lo_180__a_10861_11202t0 g_rf_n__a_15101_20972t0 1.908e-17
C178 g_lo_180__a_10861_11202t0 g_rf_p__a_13209_20972t1 1.69493e-15
C179 g_lo_180__a_10861_11202t0 if_p__label4xt105 3.10755e-16
C180 g_lo_180__a_10861_11202t0 if_p__label4xt13 1.55378e-16
C181 g_lo_180__a_10861_11202t0 lo_0__label7xt0 4.9155e-17
C182 g_lo_180__a_10861_11202t0 lo_180__label9xt0 1.56482e-15
C183 g_lo_180__a_10861_11202t0 net_54_305_56_44 3.6315e-17
C184 g_lo_180__a_10861_11202t0 rf_p__label11xt0 5.71125e-17
C185 g_lo_180__a_10861_11202t0 vb_bleed__label6xt1 1.68e-18
C186 g_lo_180__a_10861_11202t0 vb_bleed__label6xt4 1.68e-18
C187 g_lo_180__a_10861_11202t0 vb_bleed__label6xt8 1.68e-18
C188 g_lo_180__a_10861_11202t0 vb_lo__label13xn15 7.60825e-17
C189 g_lo_180__a_10861_11202t0 vb_lo__label13xn16 7.60825e-17
C190 g_lo_180__a_10861_11202t0 vb_lo__label13xn17 7.60825e-17
C191 g_lo_180__a_10861_11202t0 vdd__label15xt0 3.2025e-18
C192 g_lo_180__a_10861_11202t0 vdd__label15xt33 6.405e-18
C193 g_lo_180__a_10861_11202t0 vss 2.67131e-14
C194 g_lo_270__a_24506_19672n7 g_lo_90__a_25470_19672n7 3.68623e-15
C195 g_lo_270__a_24506_19672n7 g_rf_n__a_15101_20972n8 5.68453e-16
C196 g_lo_270__a_24506_19672n7 g_rf_p__a_13209_20972n8 1.46675e-17
C197 g_lo_270__a_24506_19672n7 if_n__label5xn135 1.55285e-16
C198 g_lo_270__a_24506_19672n7 lo_270__label10xt0 5.21608e-16
C199 g_lo_270__a_24506_19672n7 lo_90__label8xt0 1.6385e-17
C200 g_lo_270__a_24506_19672n7 net_227_135_56_44 1.2105e-17
C201 g_lo_270__a_24506_19672n7 rf_n__label12xt0 1.90375e-17
C202 g_lo_270__a_24506_19672n7 vb_bleed__label6xn26 4.6e-19
C203 g_lo_270__a_24506_19672n7 vb_lo__label13xn14 7.59375e-17
C204 g_lo_270__a_24506_19672n7 vb_rf__label14xn14 1.387e-17
C205 g_lo_270__a_24506_19672n7 vdd__label15xn1696 2.4125e-18
C206 g_lo_270__a_24506_19672n7 vss 6.6364e-15
C207 g_lo_270__a_24506_19672t1 g_lo_90__a_25470_19672t0 1.10587e-14
C208 g_lo_270__a_24506_19672t1 g_rf_n__a_15101_20972t0 1.70536e-15
C209 g_lo_270__a_24506_19672t1 g_rf_p__a_13209_20972t1 4.40025e-17
C210 g_lo_270__a_24506_19672t1 if_n__label5xn76 1.55285e-16
C211 g_lo_270__a_24506_19672t1 if_n__label5xt8 3.1057e-16
C212 g_lo_270__a_24506_19672t1 lo_270__label10xt0 1.56482e-15
C213 g_lo_270__a_24506_19672t1 lo_90__label8xt0 4.9155e-17
C214 g_lo_270__a_24506_19672t1 net_227_135_56_44 3.6315e-17
C215 g_lo_270__a_24506_19672t1 rf_n__label12xt0 5.71125e-17
C216 g_lo_270__a_24506_19672t1 vb_bleed__label6xt1 4.6e-19
C217 g_lo_270__a_24506_19672t1 vb_bleed__label6xt4 4.6e-19
C218 g_lo_270__a_24506_19672t1 vb_bleed__label6xt8 4.6e-19
C219 g_lo_270__a_24506_19672t1 vb_lo__label13xn15 7.59375e-17
C220 g_lo_270__a_24506_19672t1 vb_lo__label13xn16 7.59375e-17
C221 g_lo_270__a_24506_19672t1 vb_lo__label13xn17 7.59375e-17
C222 g_lo_270__a_24506_19672t1 vb_rf__label14xn15 4.161e-17
C223 g_lo_270__a_24506_19672t1 vdd__label15xt0 2.4125e-18
C224 g_lo_270__a_24506_19672t1 vdd__label15xt33 4.825e-18
C225 g_lo_270__a_24506_19672t1 vss 1.99092e-14
C226 g_lo_90__a_25470_19672n7 g_rf_n__a_15101_20972n8 5.00125e-17
C227 g_lo_90__a_25470_19672n7 g_rf_p__a_13209_20972n8 1.256e-17
C228 g_lo_90__a_25470_19672n7 if_n__label5xn135 4.35875e-17
C229 g_lo_90__a_25470_19672n7 lo_270__label10xt0 1.6385e-17
C230 g_lo_90__a_25470_19672n7 lo_90__label8xt0 5.21608e-16
C231 g_lo_90__a_25470_19672n7 net_257_505_56_44 1.2105e-17
C232 g_lo_90__a_25470_19672n7 vb_bleed__label6xn26 1.1425e-18
C233 g_lo_90__a_25470_19672n7 vb_lo__label13xn14 6.689e-17
C234 g_lo_90__a_25470_19672n7 vb_rf__label14xn14 4.495e-17
C235 g_lo_90__a_25470_19672n7 vdd__label15xn1696 2.67e-18
C236 g_lo_90__a_25470_19672n7 vss 9.14755e-15
C237 g_lo_90__a_25470_19672t0 g_rf_n__a_15101_20972t0 1.50038e-16
C238 g_lo_90__a_25470_19672t0 g_rf_p__a_13209_20972t1 3.768e-17
C239 g_lo_90__a_25470_19672t0 if_n__label5xn76 4.35875e-17
C240 g_lo_90__a_25470_19672t0 if_n__label5xt8 8.7175e-17
C241 g_lo_90__a_25470_19672t0 lo_270__label10xt0 4.9155e-17
C242 g_lo_90__a_25470_19672t0 lo_90__label8xt0 1.56482e-15
C243 g_lo_90__a_25470_19672t0 net_257_505_56_44 3.6315e-17
C244 g_lo_90__a_25470_19672t0 vb_bleed__label6xt1 1.1425e-18
C245 g_lo_90__a_25470_19672t0 vb_bleed__label6xt4 1.1425e-18
C246 g_lo_90__a_25470_19672t0 vb_bleed__label6xt8 1.1425e-18
C247 g_lo_90__a_25470_19672t0 vb_lo__label13xn15 6.689e-17
C248 g_lo_90__a_25470_19672t0 vb_lo__label13xn16 6.689e-17
C249 g_lo_90__a_25470_19672t0 vb_lo__label13xn17 6.689e-17
C250 g_lo_90__a_25470_19672t0 vb_rf__label14xn15 1.3485e-16
C251 g_lo_90__a_25470_19672t0 vdd__label15xt0 2.67e-18
C252 g_lo_90__a_25470_19672t0 vdd__label15xt33 5.34e-18
C253 g_lo_90__a_25470_19672t0 vss 2.74427e-14
C257 g_rf_n__a_15101_20972n8 lo_270__label10xt0 1.6385e-17
C271 g_rf_n__a_15101_20972t0 lo_270__label10xt0 4.9155e-17
C287 g_rf_p__a_13209_20972n8 lo_180__label9xt0 1.6385e-17
C300 g_rf_p__a_13209_20972t1 lo_180__label9xt0 4.9155e-17
C371 lo_0__label7xt0 lo_180__label9xt0 1.00966e-15
C372 lo_0__label7xt0 vb_lo__label13xn14 1.53125e-17
C373 lo_0__label7xt0 vb_lo__label13xn15 1.53125e-17
C374 lo_0__label7xt0 vb_lo__label13xn16 1.53125e-17
C375 lo_0__label7xt0 vb_lo__label13xn17 1.53125e-17
C376 lo_0__label7xt0 vss 3.88746e-15
C377 lo_180__label9xt0 rf_p__label11xt0 1.03151e-15
C378 lo_180__label9xt0 vss 3.16625e-15
C379 lo_270__label10xt0 lo_90__label8xt0 1.00966e-15
C380 lo_270__label10xt0 rf_n__label12xt0 1.03151e-15
C381 lo_270__label10xt0 vss 3.16625e-15
C382 lo_90__label8xt0 vb_rf__label14xn14 1.53125e-17
C383 lo_90__label8xt0 vb_rf__label14xn15 4.59375e-17
C384 lo_90__label8xt0 vss 3.88746e-15
.ends shmixer_core
.subckt shmixer vdd vss rf_p rf_n lo_0 lo_90 lo_180 lo_270 if_p if_n vb_lo vb_rf vb_bleed
.ends shmixer
