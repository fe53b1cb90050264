* ostmix rtot: emitter resistance of one IF side at 1 GHz, IF -30 dBm, LO 0 dBm
.include harness.sp
.option method=gear reltol=1e-4
.save v(xdut.ifb_p) v(xdut.ifb_n)
* IF pair collector currents
.save @q.xdut.xcore.xqif_p1.qnpn13g2[ic] @q.xdut.xcore.xqif_p2.qnpn13g2[ic] @q.xdut.xcore.xqif_p3.qnpn13g2[ic] @q.xdut.xcore.xqif_p4.qnpn13g2[ic] @q.xdut.xcore.xqif_p5.qnpn13g2[ic] @q.xdut.xcore.xqif_p6.qnpn13g2[ic] @q.xdut.xcore.xqif_p7.qnpn13g2[ic] @q.xdut.xcore.xqif_p8.qnpn13g2[ic] @q.xdut.xcore.xqif_p9.qnpn13g2[ic] @q.xdut.xcore.xqif_p10.qnpn13g2[ic] @q.xdut.xcore.xqif_p11.qnpn13g2[ic] @q.xdut.xcore.xqif_p12.qnpn13g2[ic] @q.xdut.xcore.xqif_p13.qnpn13g2[ic] @q.xdut.xcore.xqif_p14.qnpn13g2[ic] @q.xdut.xcore.xqif_p15.qnpn13g2[ic] @q.xdut.xcore.xqif_p16.qnpn13g2[ic] @q.xdut.xcore.xqif_p17.qnpn13g2[ic] @q.xdut.xcore.xqif_p18.qnpn13g2[ic] @q.xdut.xcore.xqif_p19.qnpn13g2[ic] @q.xdut.xcore.xqif_p20.qnpn13g2[ic] @q.xdut.xcore.xqif_p21.qnpn13g2[ic] @q.xdut.xcore.xqif_p22.qnpn13g2[ic] @q.xdut.xcore.xqif_p23.qnpn13g2[ic] @q.xdut.xcore.xqif_p24.qnpn13g2[ic] @q.xdut.xcore.xqif_p25.qnpn13g2[ic] @q.xdut.xcore.xqif_p26.qnpn13g2[ic] @q.xdut.xcore.xqif_p27.qnpn13g2[ic] @q.xdut.xcore.xqif_p28.qnpn13g2[ic] @q.xdut.xcore.xqif_p29.qnpn13g2[ic] @q.xdut.xcore.xqif_p30.qnpn13g2[ic] @q.xdut.xcore.xqif_p31.qnpn13g2[ic] @q.xdut.xcore.xqif_p32.qnpn13g2[ic] @q.xdut.xcore.xqif_n1.qnpn13g2[ic] @q.xdut.xcore.xqif_n2.qnpn13g2[ic] @q.xdut.xcore.xqif_n3.qnpn13g2[ic] @q.xdut.xcore.xqif_n4.qnpn13g2[ic] @q.xdut.xcore.xqif_n5.qnpn13g2[ic] @q.xdut.xcore.xqif_n6.qnpn13g2[ic] @q.xdut.xcore.xqif_n7.qnpn13g2[ic] @q.xdut.xcore.xqif_n8.qnpn13g2[ic] @q.xdut.xcore.xqif_n9.qnpn13g2[ic] @q.xdut.xcore.xqif_n10.qnpn13g2[ic] @q.xdut.xcore.xqif_n11.qnpn13g2[ic] @q.xdut.xcore.xqif_n12.qnpn13g2[ic] @q.xdut.xcore.xqif_n13.qnpn13g2[ic] @q.xdut.xcore.xqif_n14.qnpn13g2[ic] @q.xdut.xcore.xqif_n15.qnpn13g2[ic] @q.xdut.xcore.xqif_n16.qnpn13g2[ic] @q.xdut.xcore.xqif_n17.qnpn13g2[ic] @q.xdut.xcore.xqif_n18.qnpn13g2[ic] @q.xdut.xcore.xqif_n19.qnpn13g2[ic] @q.xdut.xcore.xqif_n20.qnpn13g2[ic] @q.xdut.xcore.xqif_n21.qnpn13g2[ic] @q.xdut.xcore.xqif_n22.qnpn13g2[ic] @q.xdut.xcore.xqif_n23.qnpn13g2[ic] @q.xdut.xcore.xqif_n24.qnpn13g2[ic] @q.xdut.xcore.xqif_n25.qnpn13g2[ic] @q.xdut.xcore.xqif_n26.qnpn13g2[ic] @q.xdut.xcore.xqif_n27.qnpn13g2[ic] @q.xdut.xcore.xqif_n28.qnpn13g2[ic] @q.xdut.xcore.xqif_n29.qnpn13g2[ic] @q.xdut.xcore.xqif_n30.qnpn13g2[ic] @q.xdut.xcore.xqif_n31.qnpn13g2[ic] @q.xdut.xcore.xqif_n32.qnpn13g2[ic]

.control
tran 0.5p 8n 0 0.5p

* emitter resistance of one IF side, R_tot = v_bd / i_cd at 1 GHz over the two measured periods
let icd = @q.xdut.xcore.xqif_p1.qnpn13g2[ic] + @q.xdut.xcore.xqif_p2.qnpn13g2[ic] + @q.xdut.xcore.xqif_p3.qnpn13g2[ic] + @q.xdut.xcore.xqif_p4.qnpn13g2[ic] + @q.xdut.xcore.xqif_p5.qnpn13g2[ic] + @q.xdut.xcore.xqif_p6.qnpn13g2[ic] + @q.xdut.xcore.xqif_p7.qnpn13g2[ic] + @q.xdut.xcore.xqif_p8.qnpn13g2[ic] + @q.xdut.xcore.xqif_p9.qnpn13g2[ic] + @q.xdut.xcore.xqif_p10.qnpn13g2[ic] + @q.xdut.xcore.xqif_p11.qnpn13g2[ic] + @q.xdut.xcore.xqif_p12.qnpn13g2[ic] + @q.xdut.xcore.xqif_p13.qnpn13g2[ic] + @q.xdut.xcore.xqif_p14.qnpn13g2[ic] + @q.xdut.xcore.xqif_p15.qnpn13g2[ic] + @q.xdut.xcore.xqif_p16.qnpn13g2[ic] + @q.xdut.xcore.xqif_p17.qnpn13g2[ic] + @q.xdut.xcore.xqif_p18.qnpn13g2[ic] + @q.xdut.xcore.xqif_p19.qnpn13g2[ic] + @q.xdut.xcore.xqif_p20.qnpn13g2[ic] + @q.xdut.xcore.xqif_p21.qnpn13g2[ic] + @q.xdut.xcore.xqif_p22.qnpn13g2[ic] + @q.xdut.xcore.xqif_p23.qnpn13g2[ic] + @q.xdut.xcore.xqif_p24.qnpn13g2[ic] + @q.xdut.xcore.xqif_p25.qnpn13g2[ic] + @q.xdut.xcore.xqif_p26.qnpn13g2[ic] + @q.xdut.xcore.xqif_p27.qnpn13g2[ic] + @q.xdut.xcore.xqif_p28.qnpn13g2[ic] + @q.xdut.xcore.xqif_p29.qnpn13g2[ic] + @q.xdut.xcore.xqif_p30.qnpn13g2[ic] + @q.xdut.xcore.xqif_p31.qnpn13g2[ic] + @q.xdut.xcore.xqif_p32.qnpn13g2[ic] - (@q.xdut.xcore.xqif_n1.qnpn13g2[ic] + @q.xdut.xcore.xqif_n2.qnpn13g2[ic] + @q.xdut.xcore.xqif_n3.qnpn13g2[ic] + @q.xdut.xcore.xqif_n4.qnpn13g2[ic] + @q.xdut.xcore.xqif_n5.qnpn13g2[ic] + @q.xdut.xcore.xqif_n6.qnpn13g2[ic] + @q.xdut.xcore.xqif_n7.qnpn13g2[ic] + @q.xdut.xcore.xqif_n8.qnpn13g2[ic] + @q.xdut.xcore.xqif_n9.qnpn13g2[ic] + @q.xdut.xcore.xqif_n10.qnpn13g2[ic] + @q.xdut.xcore.xqif_n11.qnpn13g2[ic] + @q.xdut.xcore.xqif_n12.qnpn13g2[ic] + @q.xdut.xcore.xqif_n13.qnpn13g2[ic] + @q.xdut.xcore.xqif_n14.qnpn13g2[ic] + @q.xdut.xcore.xqif_n15.qnpn13g2[ic] + @q.xdut.xcore.xqif_n16.qnpn13g2[ic] + @q.xdut.xcore.xqif_n17.qnpn13g2[ic] + @q.xdut.xcore.xqif_n18.qnpn13g2[ic] + @q.xdut.xcore.xqif_n19.qnpn13g2[ic] + @q.xdut.xcore.xqif_n20.qnpn13g2[ic] + @q.xdut.xcore.xqif_n21.qnpn13g2[ic] + @q.xdut.xcore.xqif_n22.qnpn13g2[ic] + @q.xdut.xcore.xqif_n23.qnpn13g2[ic] + @q.xdut.xcore.xqif_n24.qnpn13g2[ic] + @q.xdut.xcore.xqif_n25.qnpn13g2[ic] + @q.xdut.xcore.xqif_n26.qnpn13g2[ic] + @q.xdut.xcore.xqif_n27.qnpn13g2[ic] + @q.xdut.xcore.xqif_n28.qnpn13g2[ic] + @q.xdut.xcore.xqif_n29.qnpn13g2[ic] + @q.xdut.xcore.xqif_n30.qnpn13g2[ic] + @q.xdut.xcore.xqif_n31.qnpn13g2[ic] + @q.xdut.xcore.xqif_n32.qnpn13g2[ic])
let vbd = v(xdut.ifb_p) - v(xdut.ifb_n)
linearize icd vbd
let wave = 2*pi*1e9*time
let window = time ge 4n
let share = mean(window)
let ic_cos = mean(window*icd*cos(wave))/share
let ic_sin = mean(window*icd*sin(wave))/share
let vb_cos = mean(window*vbd*cos(wave))/share
let vb_sin = mean(window*vbd*sin(wave))/share
let rtot_ohm = sqrt(vb_cos^2 + vb_sin^2)/sqrt(ic_cos^2 + ic_sin^2)
print rtot_ohm
.endc
