gm/ID sweep of nfet_01v8_lvt, pfet_01v8_lvt and nfet_03v3_nvt at one corner

* The corner's models and temperature, and one instance for each tabled length of
* each device, x{device}_{k} on the nodes {device}_d and {device}_g, with the count in
* {device}_count. ocaline-sizer table writes both files.
.include corner.spice
.include devices.spice

* 1.8 V devices. The PMOS sees the same magnitudes below ground. A zero-volt source
* in each drain carries the device's drain current.
vgs g 0 dc 0 ac 1
vds d 0 0
vng g nfet_01v8_lvt_g 0
vnd d nfet_01v8_lvt_d 0
epg pfet_01v8_lvt_g 0 g 0 -1
epd pd 0 d 0 -1
vpd pd pfet_01v8_lvt_d 0

* 3.3 V device
vgs3 g3 0 dc 0 ac 1
vds3 d3 0 0
vhg g3 nfet_03v3_nvt_g 0
vhd d3 nfet_03v3_nvt_d 0

* Every drain current summed onto one node through 1 ohm, so that the channel noise
* of each instance reaches it unscaled: its drain and gate are held by sources.
hn n1 0 vnd 1
hp n2 n1 vpd 1
hh nout n2 vhd 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* VDS starts at 5 mV: at 0 V the current vanishes and gds/ID has no value
save v(g) v(d) v(g3) v(d3)
foreach dev nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt
  let k = 1
  let n = {$dev}_count
  while k <= n
    set i = "$&k"
    foreach q id gm gds gmbs vdseff cgg cgd cdd cgso cgdo cgbo capbd
      save @m.x{$dev}_{$i}.msky130_fd_pr__{$dev}[{$q}]
    end
    let k = k + 1
  end
end

* The 1.8 V devices and then the 3.3 V device, each in two parts of VDS. Near zero the
* charges move within a few kT/q, so VDS steps by 5 mV there, up to 0.2 V for the 1.8 V
* devices and 0.1 V for the 3.3 V one. Every part appends to each instance's file.
set appendwrite
foreach part 1 2 3 4
  if $part = 1
    dc vds 0.005 0.2 0.005 vgs 0 1.275 0.025
  end
  if $part = 2
    dc vds 0.225 1.275 0.025 vgs 0 1.275 0.025
  end
  if $part = 3
    dc vds3 0.005 0.1 0.005 vgs3 0 3.3 0.025
  end
  if $part = 4
    dc vds3 0.125 3.3 0.025 vgs3 0 3.3 0.025
  end
  if $part <= 2
    set devices = ( nfet_01v8_lvt pfet_01v8_lvt )
    let vgs = v(g)
    let vds = v(d)
  else
    set devices = ( nfet_03v3_nvt )
    let vgs = v(g3)
    let vds = v(d3)
  end
  foreach dev $devices
    let k = 1
    let n = {$dev}_count
    while k <= n
      set i = "$&k"
      foreach q id gm gds gmbs vdseff cgg cgd cdd cgso cgdo cgbo capbd l w
        let {$q} = 0 * vgs + @m.x{$dev}_{$i}.msky130_fd_pr__{$dev}[{$q}]
      end
      let l_um = l * 1e6
      let w_um = w * 1e6
      wrdata {$dev}_{$i}.dat vgs vds l_um w_um id gm gds gmbs vdseff cgg cgd cdd cgso cgdo cgbo capbd
      let k = k + 1
    end
  end
  destroy all
end

* Channel noise at a coarse grid of bias points, far above the flicker corner. Each
* point lies on the sweep's grid; ocaline-sizer table scales the noise formula by
* what these runs give. The noise vectors are kept only once the saves above are gone.
delete all
foreach vg 0 0.15 0.3 0.45 0.6 0.75 0.9 1.05 1.2 1.275
  foreach vd 0.005 0.1 0.25 0.5 0.75 1 1.275
    alter vgs dc = $vg
    alter vds dc = $vd
    noise v(nout) vgs lin 1 100meg 100meg 1
    let vgs = $vg
    let vds = $vd
    foreach dev nfet_01v8_lvt pfet_01v8_lvt
      let k = 1
      let n = {$dev}_count
      while k <= n
        set i = "$&k"
        let l_um = @m.x{$dev}_{$i}.msky130_fd_pr__{$dev}[l] * 1e6
        let sid = onoise.m.x{$dev}_{$i}.msky130_fd_pr__{$dev}.id^2
        wrdata noise_{$dev}_{$i}.dat vgs vds l_um sid
        let k = k + 1
      end
    end
    destroy all
  end
end
foreach vg 0 0.3 0.6 0.9 1.2 1.5 1.8 2.1 2.4 2.7 3 3.3
  foreach vd 0.005 0.15 0.5 1 1.5 2 2.5 3.3
    alter vgs3 dc = $vg
    alter vds3 dc = $vd
    noise v(nout) vgs3 lin 1 100meg 100meg 1
    let vgs = $vg
    let vds = $vd
    set dev = nfet_03v3_nvt
    let k = 1
    let n = {$dev}_count
    while k <= n
      set i = "$&k"
      let l_um = @m.x{$dev}_{$i}.msky130_fd_pr__{$dev}[l] * 1e6
      let sid = onoise.m.x{$dev}_{$i}.msky130_fd_pr__{$dev}.id^2
      wrdata noise_{$dev}_{$i}.dat vgs vds l_um sid
      let k = k + 1
    end
    destroy all
  end
end
.endc
.end
