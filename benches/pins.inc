* Pin loads and saved nets of the macro benches
* each dout drives 10 fF
cload0 dout0 vss 10f
cload1 dout1 vss 10f
cload2 dout2 vss 10f
cload3 dout3 vss 10f
cload4 dout4 vss 10f
cload5 dout5 vss 10f
cload6 dout6 vss 10f
cload7 dout7 vss 10f
cload8 dout8 vss 10f
cload9 dout9 vss 10f
cload10 dout10 vss 10f
cload11 dout11 vss 10f
cload12 dout12 vss 10f
cload13 dout13 vss 10f
cload14 dout14 vss 10f
cload15 dout15 vss 10f
.save v(clk) v(vdd) i(vvdd) v(launch) v(cycle_done) v(rbl) v(rwl)
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.save v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
