column comparator decision delay and arming, at the two ramp slopes
.include ../spice/bramp_comp.sp

* one conversion a run: auto-zero, a ramp that falls 10 mv below the crossing as the last
* conversion did, then a window that starts lead above the crossing with preset high for its first
* clock and falls at the slope of gain 1 or gain 4
.param lead = 16m
.param slope = 19.56k
.param top = {0.94 + lead}
.param start = 3.5u
.param stop = {start + 75n + (lead + 10m) / slope}

* supplies and bias stand-in
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vmeter avdd avdd_comp 0
xbiasref ibias ibias avdd avdd sg13_hv_pmos w=4u l=4u as=1.52p ad=1.52p ps=8.76u pd=8.76u
ibiasref ibias 0 10u

* ramp through the real load's pole, column from a quiet source
vdac dac 0 pwl(0 0.94 2.2u 0.94 2.3u 0.93 {start + 25n} 0.93 {start + 27n} {top} {start + 75n} {top} {stop} 0.93)
xrload dac ramp 0 rppd w=2u l=30.7u
xcramp1 ramp 0 cap_cmim w=57.7u l=57.7u
xcramp2 ramp 0 cap_cmim w=57.7u l=57.7u
vcol col 0 {vdd - 1.2}
vcal vcal 0 1.0

* controls through dvdd cells
vaz az_source 0 pwl(0 {dvdd} 2u {dvdd} 2.0002u 0)
vpreset preset_source 0 pwl(0 0 {start} 0 {start + 0.2n} {dvdd} {start + 50n} {dvdd} {start + 50.2n} 0)
vlow low 0 0
xbufaz az az_source dvdd 0 sg13g2_buf_1
xbufpreset preset preset_source dvdd 0 sg13g2_buf_1

xdut avdd_comp 0 dvdd ibias ramp col vcal low low az preset cmp bramp_comp
xsync sync cmp dvdd 0 sg13g2_inv_1

.control
set num_threads=1
set leads1 = ( 2m 4m 8m 12m 16m 24m 60m )
set leads4 = ( 2m 4m 8m 12m 16m 24m 40m )
let clock = 50n

foreach gain 1 4
  if $gain eq 1
    alterparam slope = 19.56k
    set leads = ( $leads1 )
  else
    alterparam slope = 4.89k
    set leads = ( $leads4 )
  end
  foreach lead $leads
    alterparam lead = $lead
    if $gain eq 1
      let tstop = 5.6u + ($lead + 10m) / 19.56k
    else
      let tstop = 5.6u + ($lead + 10m) / 4.89k
    end
    reset
    tran 5n $&tstop
    let diff = v(ramp) - v(col)
    let half = v(dvdd)[0] / 2
    let flip = -1
    let cross = -1
    let zero = -1
    let peak = -1
    meas tran zero find diff at=2.18u
    meas tran peak max diff from=3.5u to=4u
    meas tran held find v(cmp) at=3.6u
    let peak_mv = (peak - zero) * 1000
    let delay_ns = 0
    if peak_mv gt 0.1
      meas tran cross when diff=$&zero fall=last
      meas tran flip when v(cmp)=$&half fall=last
      let delay_ns = (flip - cross) * 1e9
      if flip lt 0
        let delay_ns = -1
      end
      if cross lt 0
        echo "error: the crossing was not found"
        quit 1
      end
    end
    echo "conversion: gain $gain lead $lead peak_mv $&peak_mv held $&held delay_ns $&delay_ns"
  end
end
.endc
.end
