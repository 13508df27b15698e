Second integrator loop gain, Tian injection between the OTA2 outputs and the feedback side
.include $ROOT/cells/summer.spice
.include $ROOT/cells/comparator.spice
.include $ROOT/top/wires.spice
.include $ROOT/benches/load.spice

* The first integrator drives from the static input. Its extraction is included
* here because this configuration lists integrator2 alone; where integrator1 is a
* listed cell (natdsm), signoff puts that same extraction first and ngspice keeps it.
.include $ROOT/build/netlist/integrator1.spice
.include $ROOT/benches/static_input.spice
Xint1 inp inn dacp dacn x1p x1n x1p x1n vref ib1 vdd1 0 integrator1

* zero-volt sources that step the OTA2 input for its gain and swing
Vstepp u1p x1p 0
Vstepn u1n x1n 0

Xdut u1p u1n otap otan x2p x2n vref ib2 vdd2 0 integrator2

* Tian probes between the OTA outputs and the cell's feedback side, which the top level joins
Vprp x2p otap dc 0 ac 0
Vprn x2n otan dc 0 ac 0
Iprp 0 otap dc 0 ac 0
Iprn 0 otan dc 0 ac 0

* Both integrators run open loop at DC, so bench transconductors hold the
* operating point on the differential mode only, so that no virtual ground
* moves. The one across C1 acts like 100 kOhm and keeps x1 stiff, because the
* summer feeds x2 back to x1 and would otherwise close a DC loop around OTA2.
* The one across C2 acts like 10 MOhm.
Gdc1p 0 xint1.vgp x1p x1n 5u
Gdc1n 0 xint1.vgn x1n x1p 5u
Gdc2p 0 xdut.vgp x2p x2n 50n
Gdc2n 0 xdut.vgn x2n x2p 50n

* Saturation margins come from copies of OTA2's devices, biased through buffers
* at the labelled nets, because extraction renumbers the cell's own devices.
Es_vdd s_vdd 0 vdd2 0 1
Es_vss s_vss 0 0 0 1
Es_vref s_vref 0 vref 0 1
Es_ib2 s_ib2 0 ib2 0 1
Es_otap s_otap 0 otap 0 1
Es_otan s_otan 0 otan 0 1
Es_vgp s_vgp 0 xdut.vgp 0 1
Es_vgn s_vgn 0 xdut.vgn 0 1
Es_tail s_tail 0 xdut.tail 0 1
Es_dp s_dp 0 xdut.dp 0 1
Es_dn s_dn 0 xdut.dn 0 1
Es_nb s_nb 0 xdut.nb 0 1
Es_nbf s_nbf 0 xdut.nbf 0 1
Es_snf s_snf 0 xdut.snf 0 1
Es_sfp s_sfp 0 xdut.sfp 0 1
Es_sfn s_sfn 0 xdut.sfn 0 1
Es_scp s_scp 0 xdut.scp 0 1
Es_scn s_scn 0 xdut.scn 0 1
Es_cmc s_cmc 0 xdut.cmc 0 1
Es_s12 s_s12 0 xdut.s12 0 1
Es_cs s_cs 0 xdut.cs 0 1
Es_ea s_ea 0 xdut.ea 0 1
Es_eb s_eb 0 xdut.eb 0 1
Es_vcms s_vcms 0 xdut.vcms 0 1
XSm1p s_dp s_vgp s_tail s_tail sky130_fd_pr__pfet_01v8_lvt w=10.00 l=4.00 nf=4
XSm1n s_dn s_vgn s_tail s_tail sky130_fd_pr__pfet_01v8_lvt w=10.00 l=4.00 nf=4
XSm5 s_tail s_ib2 s_vdd s_vdd sky130_fd_pr__pfet_01v8_lvt w=18.10 l=2.00 nf=2
XSm7p s_otap s_ib2 s_vdd s_vdd sky130_fd_pr__pfet_01v8_lvt w=18.10 l=2.00 nf=2
XSm7n s_otan s_ib2 s_vdd s_vdd sky130_fd_pr__pfet_01v8_lvt w=18.10 l=2.00 nf=2
XSmb0 s_ib2 s_ib2 s_vdd s_vdd sky130_fd_pr__pfet_01v8_lvt w=9.05 l=2.00 nf=1
XSmbn s_nb s_ib2 s_vdd s_vdd sky130_fd_pr__pfet_01v8_lvt w=9.05 l=2.00 nf=1
XSmbf s_nbf s_ib2 s_vdd s_vdd sky130_fd_pr__pfet_01v8_lvt w=9.05 l=2.00 nf=1
XSm10a s_ea s_ea s_vdd s_vdd sky130_fd_pr__pfet_01v8_lvt w=0.46 l=1.00 nf=1
XSm10b s_eb s_eb s_vdd s_vdd sky130_fd_pr__pfet_01v8_lvt w=0.46 l=1.00 nf=1
XSm11 s_cmc s_eb s_vdd s_vdd sky130_fd_pr__pfet_01v8_lvt w=0.46 l=1.00 nf=1
XSmnd s_nb s_nb s_vss s_vss sky130_fd_pr__nfet_01v8 w=8.00 l=4.00 nf=4
XSmnf s_nbf s_nbf s_snf s_vss sky130_fd_pr__nfet_01v8 w=8.00 l=4.00 nf=4
XSm3fp s_dp s_nbf s_sfp s_vss sky130_fd_pr__nfet_01v8 w=6.00 l=4.00 nf=3
XSm3fn s_dn s_nbf s_sfn s_vss sky130_fd_pr__nfet_01v8 w=6.00 l=4.00 nf=3
XSm3cp s_dp s_cmc s_scp s_vss sky130_fd_pr__nfet_01v8 w=0.50 l=4.00 nf=1
XSm3cn s_dn s_cmc s_scn s_vss sky130_fd_pr__nfet_01v8 w=0.50 l=4.00 nf=1
XSm9 s_cs s_nb s_vss s_vss sky130_fd_pr__nfet_01v8 w=4.00 l=4.00 nf=2
XSm12 s_cmc s_cmc s_s12 s_vss sky130_fd_pr__nfet_01v8 w=0.50 l=4.00 nf=1
XSm6p s_otap s_dn s_vss s_vss sky130_fd_pr__nfet_01v8_lvt w=10.00 l=2.00 nf=2
XSm6n s_otan s_dp s_vss s_vss sky130_fd_pr__nfet_01v8_lvt w=10.00 l=2.00 nf=2
XSm8a s_ea s_vcms s_cs s_vss sky130_fd_pr__nfet_01v8_lvt w=0.45 l=1.00 nf=1
XSm8b s_eb s_vref s_cs s_vss sky130_fd_pr__nfet_01v8_lvt w=0.45 l=1.00 nf=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save x1p x1n x2p x2n otap otan xdut.vgp xdut.vgn vprp#branch vprn#branch vdd2#branch vref

* operating point
op
let common = max(abs((v(x1p) + v(x1n))/2 - v(vref)), abs((v(x2p) + v(x2n))/2 - v(vref)))
let differential = max(abs(v(x1p) - v(x1n)), abs(v(x2p) - v(x2n)))
if common > 0.05 or differential > 0.05
  echo "loop2: x1 or x2 sits away from its operating point, no figures"
  print common differential
  quit 1
end
let idd = -i(vdd2)*1e6
let reference = v(vref)
set reference = "$&reference"
echo "loop2: OTA2 tail copy $&@m.xsm5.msky130_fd_pr__pfet_01v8_lvt[id] A, second stage copy $&@m.xsm7p.msky130_fd_pr__pfet_01v8_lvt[id] A a side, CMFB tail copy $&@m.xsm9.msky130_fd_pr__nfet_01v8[id] A"

* worst saturation margin of the copies
let worst = 10
set worstdevice = none
foreach d m1p m1n m5 m7p m7n mb0 mbn mbf m10a m10b m11
  let margin = abs(@m.xs{$d}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xs{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if margin < worst
    let worst = margin
    set worstdevice = $d
  end
end
foreach d mnd mnf m3fp m3fn m3cp m3cn m9 m12
  let margin = abs(@m.xs{$d}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xs{$d}.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < worst
    let worst = margin
    set worstdevice = $d
  end
end
foreach d m6p m6n m8a m8b
  let margin = abs(@m.xs{$d}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xs{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if margin < worst
    let worst = margin
    set worstdevice = $d
  end
end
let satmargin = worst*1e3
echo "sat_margin_mv = $&satmargin"
echo "loop2: worst saturation margin in the copy of x$worstdevice"
echo "idd_ua = $&idd"

* differential injection, voltage then current
alter vprp acmag = 1
alter vprn acmag = 1
alter vprn acphase = 180
ac dec 20 1 1G
let tv = -(v(otap) - v(otan))/(v(x2p) - v(x2n))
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
let tv = -(v(otap) + v(otan))/(v(x2p) + v(x2n))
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

* Gain and swing: with the bench transconductors across C2 removed, OTA2 runs open loop
* at DC and its input is stepped by vstepp. Each point gets its own operating
* point, and a 1 Hz AC run gives the incremental gain there.
alter @gdc2p[gain] = 0
alter @gdc2n[gain] = 0
alter iprp acmag = 0
alter iprn acmag = 0
alter vstepp acmag = 1
op
ac lin 1 1 1
let gain = abs((v(x2p) - v(x2n))/(v(xdut.vgp) - v(xdut.vgn)))
let gaindb = db(gain)
echo "dc_gain_db = $&gaindb"
let half = gain/2
set half = "$&half"

* bisect the input step for half gain, output high (x2p up) then low
foreach direction -1 1
  set inside = 0
  set outside = 10e-3
  repeat 16
    let middle = ($inside + $outside)/2
    set middle = "$&middle"
    let step = $direction*middle
    alter vstepp dc = $&step
    op
    let level = v(x2p)
    set level = "$&level"
    ac lin 1 1 1
    let gain = abs((v(x2p) - v(x2n))/(v(xdut.vgp) - v(xdut.vgn)))
    if gain > $half
      set inside = $middle
    else
      set outside = $middle
    end
  end
  if $outside > 9.9e-3
    echo "loop2: half gain not reached within 10 mV, no swing on this side"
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
