First integrator loop gain, Tian injection at the OTA1 outputs

* supplies, reference and bias sinks
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vref vref 0 {vref}
Ib1 ib1 0 {ibias}
Ib2 ib2 0 {ibias/4}

* The input sits at plus full scale against a static DAC at bit = 1, so the
* virtual grounds carry no net current and both OTAs keep their operating point.
Vinp inps 0 {vref}
Vinn inns 0 0
Rsp inps inp 1k
Rsn inns inn 1k
Vdacp dacps 0 0
Vdacn dacns 0 {vref}
Rdacp dacps dacp 1k
Rdacn dacns dacn 1k

Xdut inp inn dacp dacn x1p x1n vref ib1 vdd1 0 integrator1

* Tian probes between the OTA1 outputs x1 and everything they drive, y1
Vprp y1p x1p dc 0 ac 0
Vprn y1n x1n dc 0 ac 0
Iprp 0 x1p dc 0 ac 0
Iprn 0 x1n dc 0 ac 0

* C1, the sensing strips and their capacitors, copied beyond the probes.
* The control block opens the cell's own and checks that the copies match them.
XC1rp1 xdut.vgp y1p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC1rp2 xdut.vgp y1p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC1rp3 xdut.vgp y1p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC1rp4 xdut.vgp y1p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC1rp5 xdut.vgp y1p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC1rp6 xdut.vgp y1p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC1rn1 xdut.vgn y1n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC1rn2 xdut.vgn y1n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC1rn3 xdut.vgn y1n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC1rn4 xdut.vgn y1n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC1rn5 xdut.vgn y1n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XC1rn6 xdut.vgn y1n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XRsrp1 y1p srp1 0 sky130_fd_pr__res_high_po w=0.35 l=249.92
XRsrp2 srp1 srp2 0 sky130_fd_pr__res_high_po w=0.35 l=249.92
XRsrp3 srp2 srp3 0 sky130_fd_pr__res_high_po w=0.35 l=249.92
XRsrp4 srp3 xdut.vcms 0 sky130_fd_pr__res_high_po w=0.35 l=249.92
XRsrn1 y1n srn1 0 sky130_fd_pr__res_high_po w=0.35 l=249.92
XRsrn2 srn1 srn2 0 sky130_fd_pr__res_high_po w=0.35 l=249.92
XRsrn3 srn2 srn3 0 sky130_fd_pr__res_high_po w=0.35 l=249.92
XRsrn4 srn3 xdut.vcms 0 sky130_fd_pr__res_high_po w=0.35 l=249.92
XCsrp xdut.vcms y1p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCsrn xdut.vcms y1n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Both integrators run open loop at DC, so bench transconductors hold the
* operating point, acting like 10 MOhm across each C1 and 100 kOhm across
* each C2 but on the differential mode only, so that no virtual ground moves.
* The strong one across C2 keeps x2 from following x1 with a large gain,
* which would turn the summer into a heavy load.
Gdc1p 0 xdut.vgp y1p y1n 50n
Gdc1n 0 xdut.vgn y1n y1p 50n
Gdc2p 0 xint2.vgp x2p x2n 5u
Gdc2n 0 xint2.vgn x2n x2p 5u

* load: second integrator, summer, comparator input estimate
Xint2 y1p y1n x2p x2n vref ib2 vdd2 0 integrator2
Xsum y1p y1n x2p x2n sump sumn 0 summer
Ccmpp sump 0 20f
Ccmpn sumn 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save x1p x1n y1p y1n xdut.vgp xdut.vgn vprp#branch vprn#branch vdd1#branch vref

* check the copies against the cell
op
let mismatch = 0
foreach s p n
  foreach u 1 2 3 4 5 6
    let mismatch = mismatch + abs(@c.xdut.xc1{$s}{$u}.c1[capacitance] - @c.xc1r{$s}{$u}.c1[capacitance])/1e-12
  end
  foreach u 1 2 3 4
    let mismatch = mismatch + abs(@r.xdut.xrs{$s}{$u}.rbody[resistance] - @r.xrsr{$s}{$u}.rbody[resistance])/1e6
    let mismatch = mismatch + abs(@r.xdut.xrs{$s}{$u}.rhead[resistance] - @r.xrsr{$s}{$u}.rhead[resistance])/1e6
  end
  let mismatch = mismatch + abs(@c.xdut.xcs{$s}.c1[capacitance] - @c.xcsr{$s}.c1[capacitance])/1e-12
end
if mismatch > 1e-9
  echo "loop1: the bench copies of C1 or the sensing network differ from the cell, no figures"
  quit 1
end

* open the cell's own C1 and sensing network
foreach s p n
  foreach u 1 2 3 4 5 6
    alter @c.xdut.xc1{$s}{$u}.c1[capacitance] = 0
  end
  foreach u 1 2 3 4
    alter @r.xdut.xrs{$s}{$u}.rbody[resistance] = 1e12
    alter @r.xdut.xrs{$s}{$u}.rhead[resistance] = 1e12
    alter @c.xdut.xrs{$s}{$u}.xc0.c0[capacitance] = 0
    alter @c.xdut.xrs{$s}{$u}.xc1.c0[capacitance] = 0
  end
  alter @c.xdut.xcs{$s}.c1[capacitance] = 0
end

* operating point
op
let common = (v(x1p) + v(x1n))/2 - v(vref)
let differential = v(x1p) - v(x1n)
if abs(common) > 0.05 or abs(differential) > 0.05
  echo "loop1: x1 sits away from its operating point, no figures"
  print common differential
  quit 1
end
let idd = -i(vdd1)*1e6
let reference = v(vref)
set reference = "$&reference"
echo "loop1: OTA1 tail $&@m.xdut.xm5.msky130_fd_pr__pfet_01v8_lvt[id] A, second stage $&@m.xdut.xm7p.msky130_fd_pr__pfet_01v8_lvt[id] A a side, CMFB tail $&@m.xdut.xm9.msky130_fd_pr__nfet_01v8[id] A"

* worst saturation margin
let worst = 10
set worstdevice = none
foreach d xm1p xm1n xm5 xm7p xm7n xmb0 xmbn xmbf xm10a xm10b xm11
  let margin = abs(@m.xdut.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if margin < worst
    let worst = margin
    set worstdevice = $d
  end
end
foreach d xmnd xmnf xm3fp xm3fn xm3cp xm3cn xm9 xm12
  let margin = abs(@m.xdut.{$d}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < worst
    let worst = margin
    set worstdevice = $d
  end
end
foreach d xm6p xm6n xm8a xm8b
  let margin = abs(@m.xdut.{$d}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if margin < worst
    let worst = margin
    set worstdevice = $d
  end
end
let satmargin = worst*1e3
echo "sat_margin_mv = $&satmargin"
echo "loop1: worst saturation margin in $worstdevice"
echo "idd_ua = $&idd"

* differential injection, voltage then current
alter vprp acmag = 1
alter vprn acmag = 1
alter vprn acphase = 180
ac dec 20 1 1G
let tv = -(v(x1p) - v(x1n))/(v(y1p) - v(y1n))
set voltageplot = $curplot
alter vprp acmag = 0
alter vprn acmag = 0
alter iprp acmag = 1
alter iprn acmag = 1
alter iprn acphase = 180
ac dec 20 1 1G

* return ratio, T = (Tv Ti - 1)/(Tv + Ti + 2)
let forward = (i(vprn) - i(vprp))/2
let ti = (1 - forward)/forward
let tv = {$voltageplot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_dm.txt t

* common-mode injection, voltage then current
alter iprp acmag = 0
alter iprn acmag = 0
alter iprn acphase = 0
alter vprp acmag = 1
alter vprn acmag = 1
alter vprn acphase = 0
ac dec 20 1 1G
let tv = -(v(x1p) + v(x1n))/(v(y1p) + v(y1n))
set voltageplot = $curplot
alter vprp acmag = 0
alter vprn acmag = 0
alter iprp acmag = 1
alter iprn acmag = 1
ac dec 20 1 1G
let forward = -(i(vprp) + i(vprn))/2
let ti = (1 - forward)/forward
let tv = {$voltageplot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_cm.txt t

* Gain and swing: with the bench transconductors across C1 removed, OTA1 runs open loop
* at DC. Each point gets its own operating point, and a 1 Hz AC run gives the
* incremental gain there. A DC sweep is avoided because an occasional point
* settles off the curve after gmin stepping.
alter @gdc1p[gain] = 0
alter @gdc1n[gain] = 0
alter iprp acmag = 0
alter iprn acmag = 0
alter vinp acmag = 1
op
ac lin 1 1 1
let gain = abs((v(x1p) - v(x1n))/(v(xdut.vgp) - v(xdut.vgn)))
let gaindb = db(gain)
echo "dc_gain_db = $&gaindb"
let half = gain/2
set half = "$&half"

* bisect the input offset for half gain, output high (x1p up) then low
foreach direction -1 1
  set inside = 0
  set outside = 10e-3
  repeat 16
    let middle = ($inside + $outside)/2
    set middle = "$&middle"
    let input = $reference + $direction*middle
    alter vinp dc = $&input
    op
    let level = v(x1p)
    set level = "$&level"
    ac lin 1 1 1
    let gain = abs((v(x1p) - v(x1n))/(v(xdut.vgp) - v(xdut.vgn)))
    if gain > $half
      set inside = $middle
    else
      set outside = $middle
    end
  end
  if $outside > 9.9e-3
    echo "loop1: half gain not reached within 10 mV, no swing on this side"
  else
  if $direction < 0
    let swing = $level - $reference
    echo "swing_pos_v = $&swing"
  else
    let swing = $reference - $level
    echo "swing_neg_v = $&swing"
  end
  end
end
.endc
.end
