Second simulation of the gm/ID tables: single bias points of each tabled device

* the table run's corner and drawn junctions
.include corner.spice
.include geometry.spice

* Each point lies between the grid lines in VGS and VDS. The first three sit near
* the inverter's trip point; the strong ones show where the tabled noise
* coefficient leaves the model.

* nfet_01v8_lvt
vgn gn 0 dc 0.6625 ac 1
vdn dn 0 dc 0.6375
xn dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.5 w={nfet_01v8_lvt_w} ad={nfet_01v8_lvt_ad} as={nfet_01v8_lvt_as} pd={nfet_01v8_lvt_pd} ps={nfet_01v8_lvt_ps}

* pfet_01v8_lvt
vgp gp 0 dc -0.6125 ac 1
vdp dp 0 dc -0.5625
xp dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt l=0.5 w={pfet_01v8_lvt_w} ad={pfet_01v8_lvt_ad} as={pfet_01v8_lvt_as} pd={pfet_01v8_lvt_pd} ps={pfet_01v8_lvt_ps}

* nfet_03v3_nvt
vgh gh 0 dc 0.1125 ac 1
vdh dh 0 dc 1.0125
xh dh gh 0 0 sky130_fd_pr__nfet_03v3_nvt l=0.75 w={nfet_03v3_nvt_w} ad={nfet_03v3_nvt_ad} as={nfet_03v3_nvt_as} pd={nfet_03v3_nvt_pd} ps={nfet_03v3_nvt_ps}

* nfet_03v3_nvt_overdrive
vgho gho 0 dc 0.6125 ac 1
vdho dho 0 dc 1.0125
xho dho gho 0 0 sky130_fd_pr__nfet_03v3_nvt l=0.75 w={nfet_03v3_nvt_w} ad={nfet_03v3_nvt_ad} as={nfet_03v3_nvt_as} pd={nfet_03v3_nvt_pd} ps={nfet_03v3_nvt_ps}

* nfet_01v8_lvt_strong
vgns gns 0 dc 1.1875 ac 1
vdns dns 0 dc 0.8875
xns dns gns 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.35 w={nfet_01v8_lvt_w} ad={nfet_01v8_lvt_ad} as={nfet_01v8_lvt_as} pd={nfet_01v8_lvt_pd} ps={nfet_01v8_lvt_ps}

* nfet_01v8_lvt_long_strong
vgnl gnl 0 dc 1.1875 ac 1
vdnl dnl 0 dc 0.8875
xnl dnl gnl 0 0 sky130_fd_pr__nfet_01v8_lvt l=2.0 w={nfet_01v8_lvt_w} ad={nfet_01v8_lvt_ad} as={nfet_01v8_lvt_as} pd={nfet_01v8_lvt_pd} ps={nfet_01v8_lvt_ps}

* nfet_03v3_nvt_strong
vghs ghs 0 dc 1.2125 ac 1
vdhs dhs 0 dc 1.6375
xhs dhs ghs 0 0 sky130_fd_pr__nfet_03v3_nvt l=0.6 w={nfet_03v3_nvt_w} ad={nfet_03v3_nvt_ad} as={nfet_03v3_nvt_as} pd={nfet_03v3_nvt_pd} ps={nfet_03v3_nvt_ps}

* every drain current summed into one noise output
hn o1 0 vdn 1
hp o2 o1 vdp 1
hh o3 o2 vdh 1
hho o3a o3 vdho 1
hns o4 o3a vdns 1
hnl o5 o4 vdnl 1
hhs out o5 vdhs 1

* absolute temperature, for 4kT
btemp kelvin 0 v=temper+273.15

.control
set numdgt=10
op
let kelvin = v(kelvin)

let w_n = @m.xn.msky130_fd_pr__nfet_01v8_lvt[w] * 1e6
let l_n = @m.xn.msky130_fd_pr__nfet_01v8_lvt[l] * 1e6
let vgs_n = abs(v(gn))
let vds_n = abs(v(dn))
let gm_n = @m.xn.msky130_fd_pr__nfet_01v8_lvt[gm]
let id_w_n = abs(@m.xn.msky130_fd_pr__nfet_01v8_lvt[id]) / w_n
let gm_id_n = gm_n / abs(@m.xn.msky130_fd_pr__nfet_01v8_lvt[id])
echo "nfet_01v8_lvt.l = $&l_n"
echo "nfet_01v8_lvt.vgs = $&vgs_n"
echo "nfet_01v8_lvt.vds = $&vds_n"
echo "nfet_01v8_lvt.id_w = $&id_w_n"
echo "nfet_01v8_lvt.gm_id = $&gm_id_n"

let w_p = @m.xp.msky130_fd_pr__pfet_01v8_lvt[w] * 1e6
let l_p = @m.xp.msky130_fd_pr__pfet_01v8_lvt[l] * 1e6
let vgs_p = abs(v(gp))
let vds_p = abs(v(dp))
let gm_p = @m.xp.msky130_fd_pr__pfet_01v8_lvt[gm]
let id_w_p = abs(@m.xp.msky130_fd_pr__pfet_01v8_lvt[id]) / w_p
let gm_id_p = gm_p / abs(@m.xp.msky130_fd_pr__pfet_01v8_lvt[id])
echo "pfet_01v8_lvt.l = $&l_p"
echo "pfet_01v8_lvt.vgs = $&vgs_p"
echo "pfet_01v8_lvt.vds = $&vds_p"
echo "pfet_01v8_lvt.id_w = $&id_w_p"
echo "pfet_01v8_lvt.gm_id = $&gm_id_p"

let w_h = @m.xh.msky130_fd_pr__nfet_03v3_nvt[w] * 1e6
let l_h = @m.xh.msky130_fd_pr__nfet_03v3_nvt[l] * 1e6
let vgs_h = abs(v(gh))
let vds_h = abs(v(dh))
let gm_h = @m.xh.msky130_fd_pr__nfet_03v3_nvt[gm]
let id_w_h = abs(@m.xh.msky130_fd_pr__nfet_03v3_nvt[id]) / w_h
let gm_id_h = gm_h / abs(@m.xh.msky130_fd_pr__nfet_03v3_nvt[id])
echo "nfet_03v3_nvt.l = $&l_h"
echo "nfet_03v3_nvt.vgs = $&vgs_h"
echo "nfet_03v3_nvt.vds = $&vds_h"
echo "nfet_03v3_nvt.id_w = $&id_w_h"
echo "nfet_03v3_nvt.gm_id = $&gm_id_h"

let w_ho = @m.xho.msky130_fd_pr__nfet_03v3_nvt[w] * 1e6
let l_ho = @m.xho.msky130_fd_pr__nfet_03v3_nvt[l] * 1e6
let vgs_ho = abs(v(gho))
let vds_ho = abs(v(dho))
let gm_ho = @m.xho.msky130_fd_pr__nfet_03v3_nvt[gm]
let id_w_ho = abs(@m.xho.msky130_fd_pr__nfet_03v3_nvt[id]) / w_ho
let gm_id_ho = gm_ho / abs(@m.xho.msky130_fd_pr__nfet_03v3_nvt[id])
echo "nfet_03v3_nvt_overdrive.l = $&l_ho"
echo "nfet_03v3_nvt_overdrive.vgs = $&vgs_ho"
echo "nfet_03v3_nvt_overdrive.vds = $&vds_ho"
echo "nfet_03v3_nvt_overdrive.id_w = $&id_w_ho"
echo "nfet_03v3_nvt_overdrive.gm_id = $&gm_id_ho"

let w_ns = @m.xns.msky130_fd_pr__nfet_01v8_lvt[w] * 1e6
let l_ns = @m.xns.msky130_fd_pr__nfet_01v8_lvt[l] * 1e6
let vgs_ns = abs(v(gns))
let vds_ns = abs(v(dns))
let gm_ns = @m.xns.msky130_fd_pr__nfet_01v8_lvt[gm]
let id_w_ns = abs(@m.xns.msky130_fd_pr__nfet_01v8_lvt[id]) / w_ns
let gm_id_ns = gm_ns / abs(@m.xns.msky130_fd_pr__nfet_01v8_lvt[id])
echo "nfet_01v8_lvt_strong.l = $&l_ns"
echo "nfet_01v8_lvt_strong.vgs = $&vgs_ns"
echo "nfet_01v8_lvt_strong.vds = $&vds_ns"
echo "nfet_01v8_lvt_strong.id_w = $&id_w_ns"
echo "nfet_01v8_lvt_strong.gm_id = $&gm_id_ns"

let w_nl = @m.xnl.msky130_fd_pr__nfet_01v8_lvt[w] * 1e6
let l_nl = @m.xnl.msky130_fd_pr__nfet_01v8_lvt[l] * 1e6
let vgs_nl = abs(v(gnl))
let vds_nl = abs(v(dnl))
let gm_nl = @m.xnl.msky130_fd_pr__nfet_01v8_lvt[gm]
let id_w_nl = abs(@m.xnl.msky130_fd_pr__nfet_01v8_lvt[id]) / w_nl
let gm_id_nl = gm_nl / abs(@m.xnl.msky130_fd_pr__nfet_01v8_lvt[id])
echo "nfet_01v8_lvt_long_strong.l = $&l_nl"
echo "nfet_01v8_lvt_long_strong.vgs = $&vgs_nl"
echo "nfet_01v8_lvt_long_strong.vds = $&vds_nl"
echo "nfet_01v8_lvt_long_strong.id_w = $&id_w_nl"
echo "nfet_01v8_lvt_long_strong.gm_id = $&gm_id_nl"

let w_hs = @m.xhs.msky130_fd_pr__nfet_03v3_nvt[w] * 1e6
let l_hs = @m.xhs.msky130_fd_pr__nfet_03v3_nvt[l] * 1e6
let vgs_hs = abs(v(ghs))
let vds_hs = abs(v(dhs))
let gm_hs = @m.xhs.msky130_fd_pr__nfet_03v3_nvt[gm]
let id_w_hs = abs(@m.xhs.msky130_fd_pr__nfet_03v3_nvt[id]) / w_hs
let gm_id_hs = gm_hs / abs(@m.xhs.msky130_fd_pr__nfet_03v3_nvt[id])
echo "nfet_03v3_nvt_strong.l = $&l_hs"
echo "nfet_03v3_nvt_strong.vgs = $&vgs_hs"
echo "nfet_03v3_nvt_strong.vds = $&vds_hs"
echo "nfet_03v3_nvt_strong.id_w = $&id_w_hs"
echo "nfet_03v3_nvt_strong.gm_id = $&gm_id_hs"

* gate capacitance from the gate current, i = j omega C v
ac lin 1 10meg 10meg
let cgg_w_n = imag(-i(vgn)) / (2 * pi * 10e6) / op1.w_n
echo "nfet_01v8_lvt.cgg_w = $&cgg_w_n"
let cgg_w_p = imag(-i(vgp)) / (2 * pi * 10e6) / op1.w_p
echo "pfet_01v8_lvt.cgg_w = $&cgg_w_p"
let cgg_w_h = imag(-i(vgh)) / (2 * pi * 10e6) / op1.w_h
echo "nfet_03v3_nvt.cgg_w = $&cgg_w_h"
let cgg_w_ho = imag(-i(vgho)) / (2 * pi * 10e6) / op1.w_ho
echo "nfet_03v3_nvt_overdrive.cgg_w = $&cgg_w_ho"
let cgg_w_ns = imag(-i(vgns)) / (2 * pi * 10e6) / op1.w_ns
echo "nfet_01v8_lvt_strong.cgg_w = $&cgg_w_ns"
let cgg_w_nl = imag(-i(vgnl)) / (2 * pi * 10e6) / op1.w_nl
echo "nfet_01v8_lvt_long_strong.cgg_w = $&cgg_w_nl"
let cgg_w_hs = imag(-i(vghs)) / (2 * pi * 10e6) / op1.w_hs
echo "nfet_03v3_nvt_strong.cgg_w = $&cgg_w_hs"

* drain-side capacitances from the drain current and the gate current, drains driven
alter vgn ac = 0
alter vdn ac = 1
alter vgp ac = 0
alter vdp ac = 1
alter vgh ac = 0
alter vdh ac = 1
alter vgho ac = 0
alter vdho ac = 1
alter vgns ac = 0
alter vdns ac = 1
alter vgnl ac = 0
alter vdnl ac = 1
alter vghs ac = 0
alter vdhs ac = 1
ac lin 1 10meg 10meg
let cdd_w_n = imag(-i(vdn)) / (2 * pi * 10e6) / op1.w_n
let cgd_w_n = imag(i(vgn)) / (2 * pi * 10e6) / op1.w_n
echo "nfet_01v8_lvt.cdd_w = $&cdd_w_n"
echo "nfet_01v8_lvt.cgd_w = $&cgd_w_n"
let cdd_w_p = imag(-i(vdp)) / (2 * pi * 10e6) / op1.w_p
let cgd_w_p = imag(i(vgp)) / (2 * pi * 10e6) / op1.w_p
echo "pfet_01v8_lvt.cdd_w = $&cdd_w_p"
echo "pfet_01v8_lvt.cgd_w = $&cgd_w_p"
let cdd_w_h = imag(-i(vdh)) / (2 * pi * 10e6) / op1.w_h
let cgd_w_h = imag(i(vgh)) / (2 * pi * 10e6) / op1.w_h
echo "nfet_03v3_nvt.cdd_w = $&cdd_w_h"
echo "nfet_03v3_nvt.cgd_w = $&cgd_w_h"
let cdd_w_ho = imag(-i(vdho)) / (2 * pi * 10e6) / op1.w_ho
let cgd_w_ho = imag(i(vgho)) / (2 * pi * 10e6) / op1.w_ho
echo "nfet_03v3_nvt_overdrive.cdd_w = $&cdd_w_ho"
echo "nfet_03v3_nvt_overdrive.cgd_w = $&cgd_w_ho"
let cdd_w_ns = imag(-i(vdns)) / (2 * pi * 10e6) / op1.w_ns
let cgd_w_ns = imag(i(vgns)) / (2 * pi * 10e6) / op1.w_ns
echo "nfet_01v8_lvt_strong.cdd_w = $&cdd_w_ns"
echo "nfet_01v8_lvt_strong.cgd_w = $&cgd_w_ns"
let cdd_w_nl = imag(-i(vdnl)) / (2 * pi * 10e6) / op1.w_nl
let cgd_w_nl = imag(i(vgnl)) / (2 * pi * 10e6) / op1.w_nl
echo "nfet_01v8_lvt_long_strong.cdd_w = $&cdd_w_nl"
echo "nfet_01v8_lvt_long_strong.cgd_w = $&cgd_w_nl"
let cdd_w_hs = imag(-i(vdhs)) / (2 * pi * 10e6) / op1.w_hs
let cgd_w_hs = imag(i(vghs)) / (2 * pi * 10e6) / op1.w_hs
echo "nfet_03v3_nvt_strong.cdd_w = $&cdd_w_hs"
echo "nfet_03v3_nvt_strong.cgd_w = $&cgd_w_hs"

* channel noise at the summed output, far above the flicker corner
alter vdn ac = 0
alter vdp ac = 0
alter vdh ac = 0
alter vdho ac = 0
alter vdns ac = 0
alter vdnl ac = 0
alter vdhs ac = 0
alter vgn ac = 1
noise v(out) vgn lin 1 100meg 100meg 1
let gamma_n = onoise.m.xn.msky130_fd_pr__nfet_01v8_lvt.id^2 / (4 * boltz * op1.kelvin * op1.gm_n)
echo "nfet_01v8_lvt.gamma = $&gamma_n"
let gamma_p = onoise.m.xp.msky130_fd_pr__pfet_01v8_lvt.id^2 / (4 * boltz * op1.kelvin * op1.gm_p)
echo "pfet_01v8_lvt.gamma = $&gamma_p"
let gamma_h = onoise.m.xh.msky130_fd_pr__nfet_03v3_nvt.id^2 / (4 * boltz * op1.kelvin * op1.gm_h)
echo "nfet_03v3_nvt.gamma = $&gamma_h"
let gamma_ho = onoise.m.xho.msky130_fd_pr__nfet_03v3_nvt.id^2 / (4 * boltz * op1.kelvin * op1.gm_ho)
echo "nfet_03v3_nvt_overdrive.gamma = $&gamma_ho"
let gamma_ns = onoise.m.xns.msky130_fd_pr__nfet_01v8_lvt.id^2 / (4 * boltz * op1.kelvin * op1.gm_ns)
echo "nfet_01v8_lvt_strong.gamma = $&gamma_ns"
let gamma_nl = onoise.m.xnl.msky130_fd_pr__nfet_01v8_lvt.id^2 / (4 * boltz * op1.kelvin * op1.gm_nl)
echo "nfet_01v8_lvt_long_strong.gamma = $&gamma_nl"
let gamma_hs = onoise.m.xhs.msky130_fd_pr__nfet_03v3_nvt.id^2 / (4 * boltz * op1.kelvin * op1.gm_hs)
echo "nfet_03v3_nvt_strong.gamma = $&gamma_hs"
.endc
.end
