gm/ID sweep of nfet_01v8_lvt, pfet_01v8_lvt and nfet_03v3_nvt at one corner

* models and temperature of the corner, and the drawn junctions, from ocaline-sizer table
.include corner.spice
.include geometry.spice

* 1.8 V devices; the PMOS sees the same magnitudes below ground
vgs g 0 0
vds d 0 0
egp gp 0 g 0 -1
edp dp 0 d 0 -1
xnfet_01v8_lvt_l0p35 d g 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.35 w={nfet_01v8_lvt_w} ad={nfet_01v8_lvt_ad} as={nfet_01v8_lvt_as} pd={nfet_01v8_lvt_pd} ps={nfet_01v8_lvt_ps}
xnfet_01v8_lvt_l0p5 d g 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.5 w={nfet_01v8_lvt_w} ad={nfet_01v8_lvt_ad} as={nfet_01v8_lvt_as} pd={nfet_01v8_lvt_pd} ps={nfet_01v8_lvt_ps}
xnfet_01v8_lvt_l0p75 d g 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.75 w={nfet_01v8_lvt_w} ad={nfet_01v8_lvt_ad} as={nfet_01v8_lvt_as} pd={nfet_01v8_lvt_pd} ps={nfet_01v8_lvt_ps}
xnfet_01v8_lvt_l1p0 d g 0 0 sky130_fd_pr__nfet_01v8_lvt l=1.0 w={nfet_01v8_lvt_w} ad={nfet_01v8_lvt_ad} as={nfet_01v8_lvt_as} pd={nfet_01v8_lvt_pd} ps={nfet_01v8_lvt_ps}
xnfet_01v8_lvt_l1p5 d g 0 0 sky130_fd_pr__nfet_01v8_lvt l=1.5 w={nfet_01v8_lvt_w} ad={nfet_01v8_lvt_ad} as={nfet_01v8_lvt_as} pd={nfet_01v8_lvt_pd} ps={nfet_01v8_lvt_ps}
xnfet_01v8_lvt_l2p0 d g 0 0 sky130_fd_pr__nfet_01v8_lvt l=2.0 w={nfet_01v8_lvt_w} ad={nfet_01v8_lvt_ad} as={nfet_01v8_lvt_as} pd={nfet_01v8_lvt_pd} ps={nfet_01v8_lvt_ps}
xpfet_01v8_lvt_l0p35 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt l=0.35 w={pfet_01v8_lvt_w} ad={pfet_01v8_lvt_ad} as={pfet_01v8_lvt_as} pd={pfet_01v8_lvt_pd} ps={pfet_01v8_lvt_ps}
xpfet_01v8_lvt_l0p5 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt l=0.5 w={pfet_01v8_lvt_w} ad={pfet_01v8_lvt_ad} as={pfet_01v8_lvt_as} pd={pfet_01v8_lvt_pd} ps={pfet_01v8_lvt_ps}
xpfet_01v8_lvt_l0p75 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt l=0.75 w={pfet_01v8_lvt_w} ad={pfet_01v8_lvt_ad} as={pfet_01v8_lvt_as} pd={pfet_01v8_lvt_pd} ps={pfet_01v8_lvt_ps}
xpfet_01v8_lvt_l1p0 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt l=1.0 w={pfet_01v8_lvt_w} ad={pfet_01v8_lvt_ad} as={pfet_01v8_lvt_as} pd={pfet_01v8_lvt_pd} ps={pfet_01v8_lvt_ps}
xpfet_01v8_lvt_l1p5 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt l=1.5 w={pfet_01v8_lvt_w} ad={pfet_01v8_lvt_ad} as={pfet_01v8_lvt_as} pd={pfet_01v8_lvt_pd} ps={pfet_01v8_lvt_ps}
xpfet_01v8_lvt_l2p0 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt l=2.0 w={pfet_01v8_lvt_w} ad={pfet_01v8_lvt_ad} as={pfet_01v8_lvt_as} pd={pfet_01v8_lvt_pd} ps={pfet_01v8_lvt_ps}

* 3.3 V device; the kit models it for L of 0.5 to 0.908 um only
vgs3 g3 0 0
vds3 d3 0 0
xnfet_03v3_nvt_l0p5 d3 g3 0 0 sky130_fd_pr__nfet_03v3_nvt l=0.5 w={nfet_03v3_nvt_w} ad={nfet_03v3_nvt_ad} as={nfet_03v3_nvt_as} pd={nfet_03v3_nvt_pd} ps={nfet_03v3_nvt_ps}
xnfet_03v3_nvt_l0p6 d3 g3 0 0 sky130_fd_pr__nfet_03v3_nvt l=0.6 w={nfet_03v3_nvt_w} ad={nfet_03v3_nvt_ad} as={nfet_03v3_nvt_as} pd={nfet_03v3_nvt_pd} ps={nfet_03v3_nvt_ps}
xnfet_03v3_nvt_l0p75 d3 g3 0 0 sky130_fd_pr__nfet_03v3_nvt l=0.75 w={nfet_03v3_nvt_w} ad={nfet_03v3_nvt_ad} as={nfet_03v3_nvt_as} pd={nfet_03v3_nvt_pd} ps={nfet_03v3_nvt_ps}
xnfet_03v3_nvt_l0p9 d3 g3 0 0 sky130_fd_pr__nfet_03v3_nvt l=0.9 w={nfet_03v3_nvt_w} ad={nfet_03v3_nvt_ad} as={nfet_03v3_nvt_as} pd={nfet_03v3_nvt_pd} ps={nfet_03v3_nvt_ps}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* VDS starts one step up: at 0 V the current vanishes and gds/ID has no value
save v(g) v(d) v(g3) v(d3)
foreach dev nfet_01v8_lvt pfet_01v8_lvt
  foreach len l0p35 l0p5 l0p75 l1p0 l1p5 l2p0
    foreach q id gm gds gmbs vdseff cgg cgd cdd cgso cgdo cgbo capbd
      save @m.x{$dev}_{$len}.msky130_fd_pr__{$dev}[{$q}]
    end
  end
end
foreach len l0p5 l0p6 l0p75 l0p9
  foreach q id gm gds gmbs vdseff cgg cgd cdd cgso cgdo cgbo capbd
    save @m.xnfet_03v3_nvt_{$len}.msky130_fd_pr__nfet_03v3_nvt[{$q}]
  end
end

dc vds 0.025 1.275 0.025 vgs 0 1.275 0.025
let vgs = v(g)
let vds = v(d)
foreach dev nfet_01v8_lvt pfet_01v8_lvt
  foreach len l0p35 l0p5 l0p75 l1p0 l1p5 l2p0
    foreach q id gm gds gmbs vdseff cgg cgd cdd cgso cgdo cgbo capbd l w
      let {$q} = 0 * vgs + @m.x{$dev}_{$len}.msky130_fd_pr__{$dev}[{$q}]
    end
    let l_um = l * 1e6
    let w_um = w * 1e6
    wrdata {$dev}_{$len}.dat vgs vds l_um w_um id gm gds gmbs vdseff cgg cgd cdd cgso cgdo cgbo capbd
  end
end

dc vds3 0.025 3.3 0.025 vgs3 0 3.3 0.025
let vgs = v(g3)
let vds = v(d3)
foreach len l0p5 l0p6 l0p75 l0p9
  foreach q id gm gds gmbs vdseff cgg cgd cdd cgso cgdo cgbo capbd l w
    let {$q} = 0 * vgs + @m.xnfet_03v3_nvt_{$len}.msky130_fd_pr__nfet_03v3_nvt[{$q}]
  end
  let l_um = l * 1e6
  let w_um = w * 1e6
  wrdata nfet_03v3_nvt_{$len}.dat vgs vds l_um w_um id gm gds gmbs vdseff cgg cgd cdd cgso cgdo cgbo capbd
end
.endc
.end
