msb_array branch match: each thermometer branch against the ladder feed, every output held
.include $ROOT/benches/fixtures.spice

Vvdd VDD 0 {vdd}
Xiref IREF 0 iref_source
Xbias VDD 0 IREF VBN VBC VBP XR VCS bias_mirror
Xarray 0 VBN VBC T1 T2 T3 T4 T5 T6 T7 LF msb_array

* Hold the thermometer outputs at the COM level of the pin's low end first. The high
* level is the pin's high end less the switch drop, where the on switch works as a cascode.
Vhigh high 0 {vdd - 0.81}
Vhold hold 0 0.79
VT1 hold T1 0
VT2 hold T2 0
VT3 hold T3 0
VT4 hold T4 0
VT5 hold T5 0
VT6 hold T6 0
VT7 hold T7 0

* the ladder holds its top at the reference leg's unit drain
Efeed feed 0 XR 0 1
VLF feed LF 0

* A tighter reltol of 1e-6 left the operating point at -40 C to ngspice's transient fallback.
.option reltol=1e-5

.control
set worst_low = 0
set worst_high = 0
* solve at the low level, then at the high one
foreach level low high
  op

  * compare every branch with the feed
  let feed = i(vlf)
  let worst = 0
  foreach k 1 2 3 4 5 6 7
    let difference = (i(vt$k) - feed) / 100n
    echo "branch_difference_{$level}_lsb_$k = $&difference"
    if abs(difference) > worst
      let worst = abs(difference)
    end
  end
  let feed_ua = feed * 1e6
  let com = v(hold)
  let xr = v(XR)
  echo "com_{$level}_v = $&com"
  echo "feed_current_{$level}_ua = $&feed_ua"
  echo "xr_{$level}_v = $&xr"
  echo "branch_error_{$level}_lsb = $&worst"
  set worst_$level = "$&worst"

  * move the outputs to the high level for the next pass
  let high_level = v(high)
  alter vhold dc = $&high_level
end

* report the worse level
let worst = $worst_low
if $worst_high > worst
  let worst = $worst_high
end
echo "branch_error_lsb = $&worst"
.endc
.end
