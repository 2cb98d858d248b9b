msb_array branch match: each thermometer branch against the ladder feed, every output held
.include $ROOT/benches/fixtures.spice

Vvdd VDD 0 {vdd}
Xiref IREF 0 iref_source
* power-down released: OFF_B low, OK_B at VDD
Xbias VDD 0 IREF VBN VBC VBP XR VCS 0 VDD bias_mirror
Xarray 0 VBN VBC T1 T2 T3 T4 T5 T6 T7 LF msb_array

* Each output reaches its hold level through a copy of the steering cell's switch
* cascode MSC, gated from VCS as in use, so COM sits where the branch sees it. The
* hold level is the pin's low end less the switch drop first, then its high end,
* where MSC holds COM near 1.3 V.
Vhigh high 0 {vdd - 0.81}
Vhold hold 0 0.79
VT1 hold D1 0
XMSC1 D1 VCS T1 0 sg13_hv_nmos w=8u l=0.45u ng=1 m=1
VT2 hold D2 0
XMSC2 D2 VCS T2 0 sg13_hv_nmos w=8u l=0.45u ng=1 m=1
VT3 hold D3 0
XMSC3 D3 VCS T3 0 sg13_hv_nmos w=8u l=0.45u ng=1 m=1
VT4 hold D4 0
XMSC4 D4 VCS T4 0 sg13_hv_nmos w=8u l=0.45u ng=1 m=1
VT5 hold D5 0
XMSC5 D5 VCS T5 0 sg13_hv_nmos w=8u l=0.45u ng=1 m=1
VT6 hold D6 0
XMSC6 D6 VCS T6 0 sg13_hv_nmos w=8u l=0.45u ng=1 m=1
VT7 hold D7 0
XMSC7 D7 VCS T7 0 sg13_hv_nmos w=8u l=0.45u ng=1 m=1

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
  let com = v(T1)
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
