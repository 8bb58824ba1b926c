ctia_amp reset settling, 10 fF mode, ss 85 C
* time for out to come within 2 mV of its reset level after rst closes on 2.1 V, amplifier at 2, 3, 5 and 8 nA

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 85
.option gmin=1e-15
.param iref=2n idet=100p tint=150u moved=0
.param cin={100f*(1-moved)} cout={100f*moved}
.param trelease=1u tstart=2u tedge={tstart+tint+2u}

* hand-sized core of xschem/ctia_amp.sch
.subckt ctia_amp vdd vss in out vbp vbpc vbnc
XM4 n2 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=1 nf=1 m=1
XM3 out vbpc n2 vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XM2 out vbnc n1 vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XM1 n1 in vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 m=1
.ends

Vdd vdd 0 3.3
Vss vss 0 0
Xdut vdd vss in out vbp vbpc vbnc ctia_amp

* bias network on its own supply
Vbias vddb 0 3.3
XPA vbp vbp vddb vddb sky130_fd_pr__pfet_g5v0d10v5 L=4 W=1 nf=1 m=1
XPB vbpc vbpc vbp vddb sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 m=1
Iref vbpc 0 {iref}
XPM vbnc vbp vddb vddb sky130_fd_pr__pfet_g5v0d10v5 L=4 W=1 nf=1 m=1
XNB vbnc vbnc nb0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XNA nb0 nb0 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 m=1

* feedback, detector and reset switch
CF1 in out 10f
Cdet in 0 {cin}
Cload out 0 {cout}
XMR in rst out 0 sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 m=1

* the detector stops once out is near 2.1 V, so the reset starts from a held output
Vrst rst 0 pwl(0 3.3 {trelease} 3.3 {trelease+10n} 0 {tedge} 0 {tedge+10n} 3.3)
Idet in 0 pwl(0 0 {tstart} 0 {tstart+10n} {idet} {tstart+tint} {idet} {tstart+tint+10n} 0)

.control
set currents = ( "2n" "3n" "5n" "8n" )
set tag = ""

foreach moved 0 1
  alterparam moved = $moved
  foreach current $currents
    alterparam iref = $current
    reset

    * reset level and input gate load
    op
    let level = v(out)
    let cgg = @m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5[cgg]
    echo "reset_level_$current$tag = $&level V, m1_cgg = $&cgg F"

    * opening rst kicks out up by over 0.1 V, so a second pass trims the integration to land on 2.1 V
    let span = (2.1 - level) * 10f / 100p
    set tint = "$&span"
    foreach pass 1 2
      alterparam tint = $tint
      reset
      let tedge = 2u + $tint + 2u
      let tstop = tedge + 300u
      set tedge = "$&tedge"
      set tstop = "$&tstop"
      tran 10n $tstop 0 10n
      meas tran start find v(out) at=$tedge
      let span = $tint + (2.1 - start) * 10f / 100p
      set tint = "$&span"
    end

    * settled level is the end of the long reset
    let final = v(out)[length(v(out)) - 1]
    let outside = time * (abs(v(out) - final) gt 2m)
    let settle = (vecmax(outside) - $tedge) * 1e6
    let t1 = $tedge + 0.1u
    let t2 = $tedge + 1u
    let t3 = $tedge + 3u
    meas tran out_0u1 find v(out) at=$&t1
    meas tran out_1u find v(out) at=$&t2
    meas tran out_3u find v(out) at=$&t3
    echo "start_$current$tag = $&start V, final_$current$tag = $&final V"
    echo "out_after_edge_$current$tag: 0.1 us $&out_0u1 V, 1 us $&out_1u V, 3 us $&out_3u V"
    echo "settle_$current$tag = $&settle"
  end

  * 5 nA once more with the 100 fF on out in place of in
  set currents = "5n"
  set tag = "_out"
end
.endc
.end
