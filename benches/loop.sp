loop: gate-loop phase margin by the Tian probe at vg, track and hold
.include $ROOT/benches/trim.inc
.include $ROOT/benches/gate_loop.inc
.param vin_dc = 0.6 track = 1 vac = 1 iac = 0

vprobe vg vgo dc 0 ac {vac}
iprobe 0 vg dc 0 ac {iac}
vin vin 0 {vin_dc}

vtrk trk 0 {vdd*track}
vtrkb trk_b 0 {vdd*(1-track)}
vhld hld 0 {vdd*(1-track)}
vdp dp 0 0
vdpb dp_b 0 {vdd}
vdpd dpd 0 {vdd*track}

* in hold the operating point converges only through ngspice's transient fallback, so each point is
* printed and checked against the state meant before its ac runs
.nodeset v(vgo)=1.8 v(vg)=1.8
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach track 1 0
  foreach level 0.1 0.6 1.1
    alterparam vin_dc = $level
    alterparam track = $track
    alterparam vac = 1
    alterparam iac = 0
    reset
    op
    let balance_uv = 1e6*abs(v(na) - v(tap))
    let gate_line = v(vg)
    let gate = v(xcore.g1)
    let gate_error = abs(gate - $track*gate_line)
    echo "track $track, vin $level V: vg $&gate_line V, g1 $&gate V, op-amp input $&balance_uv uV"
    if balance_uv > 1000 or gate_error > 0.01
      echo "the operating point is not the state meant, no figure"
      quit 1
    end
    reset
    ac dec 30 1 10g
    let vv = v(vg)
    let iv = i(vprobe)
    set voltage_plot = $curplot
    alterparam vac = 0
    alterparam iac = 1
    reset
    ac dec 30 1 10g
    let vi = v(vg)
    let ii = i(vprobe)
    let vv = {$voltage_plot}.vv
    let iv = {$voltage_plot}.iv
    wrdata tian_track{$track}_vin{$level}.txt vv iv vi ii
  end
end
.endc
.end
