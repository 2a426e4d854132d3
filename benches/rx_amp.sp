rx_amp and rx_refgen at the idle pad
* ---------------------------------------------------------------------------
* rx_amp.sp  amplifier gain, bandwidth and reference
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
Vsup vdd  0 {vdd}
Vamp vdda 0 {vdd}
Vref vddr 0 {vdd}

* ---------------------------------------------------------------------------
* Line, termination and pad
* ---------------------------------------------------------------------------
* The line is a 50 ohm source at vdd/2. The split termination and pad load
* copy rx_term and pad_esd.
Vline line 0 {vdd/2} ac 1
Rline line pad 50
Rtup  pad  vdd {100*rscale}
Rtdn  pad  0   {100*rscale}
Cpad  pad  0   {120f*cscale}

* ---------------------------------------------------------------------------
* Devices under test
* ---------------------------------------------------------------------------
Xamp out_pad out vdda 0 rx_amp
Vpin pad out_pad 0
Xref 0 0 0 0 0 0 ref vddr 0 rx_refgen
Xmux out pad 0 mon vdd 0 mon_inmux

* ---------------------------------------------------------------------------
* Slicer input loads
* ---------------------------------------------------------------------------
* Each data slicer input is an 8-fin nmos_lvt gate and the monitor input one
* 8-fin nmos_lvt and one 8-fin pmos_lvt gate, a little below the 10-fin input
* gates of rx_slicer and mon_slicer.
Nld0 0 out 0 0 nmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=5.2e-7 pdej=5.2e-7
Nld1 0 out 0 0 nmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=5.2e-7 pdej=5.2e-7
Nld2 0 out 0 0 nmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=5.2e-7 pdej=5.2e-7
Nld3 0 out 0 0 nmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=5.2e-7 pdej=5.2e-7
Nrf0 0 ref 0 0 nmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=5.2e-7 pdej=5.2e-7
Nrf1 0 ref 0 0 nmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=5.2e-7 pdej=5.2e-7
Nrf2 0 ref 0 0 nmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=5.2e-7 pdej=5.2e-7
Nrf3 0 ref 0 0 nmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=5.2e-7 pdej=5.2e-7
Nmn  0   mon 0   0   nmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=5.2e-7 pdej=5.2e-7
Nmp  vdd mon vdd vdd pmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=5.2e-7 pdej=5.2e-7

* ---------------------------------------------------------------------------
* Wire load
* ---------------------------------------------------------------------------
Cw_pad pad 0 {cwire}
Cw_out out 0 {cwire}
Cw_ref ref 0 {cwire}
Cw_mon mon 0 {cwire}

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
.control
op
let idle_out_v     = v(out)
let idle_pad_v     = v(pad)
let ref_v          = v(ref)
let ref_error_mv   = 1e3*(v(ref)-v(out))
let amp_current_ua = -1e6*i(Vamp)
let ref_current_ua = -1e6*i(Vref)
print idle_out_v idle_pad_v ref_v ref_error_mv amp_current_ua ref_current_ua

* gain and bandwidth from pad to amp output
ac dec 100 1e8 1e11
let response = abs(v(out)/v(pad))
let rin      = abs(v(pad)/i(Vpin))
meas ac gain    find response at=1e8
meas ac rin_ohm find rin at=1e8
let corner_level = gain/sqrt(2)
meas ac bw_hz when response=corner_level
let bw_ghz = bw_hz/1e9
print bw_ghz
.endc

.end
