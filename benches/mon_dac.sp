mon_dac static transfer over all codes
* ---------------------------------------------------------------------------
* mon_dac.sp  mon_dac output at every code
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies, codes and trim at code 0
* ---------------------------------------------------------------------------
Vsup vdd  0 {vdd}
Vdac vddd 0 {vdd}
Vc0 code0 0 0
Vc1 code1 0 0
Vc2 code2 0 0
Vc3 code3 0 0
Vc4 code4 0 0
Vc5 code5 0 0
Vc6 code6 0 0
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 0
Vt5 trim5 0 0
Vt6 trim6 0 0

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
Xdac code0 code1 code2 code3 code4 code5 code6 trim0 trim1 trim2 trim3 trim4 trim5 trim6 out vddd 0 mon_dac

* ---------------------------------------------------------------------------
* Monitor slicer input load
* ---------------------------------------------------------------------------
* One 8-fin nmos_lvt and one 8-fin pmos_lvt gate, a little below the two
* 10-fin input gates that mon_slicer puts on the DAC output.
Nmn 0   out 0   0   nmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=5.2e-7 pdej=5.2e-7
Nmp vdd out vdd vdd pmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=5.2e-7 pdej=5.2e-7
Cw_out out 0 {cwire}

* ---------------------------------------------------------------------------
* Code sweep
* ---------------------------------------------------------------------------
* The floating nodes of the unselected branches defeat gmin stepping, and
* source stepping alone is about five times faster.
.options klu gminsteps=0 noopiter rshunt=1e10

.control
op
let vsupply = v(vdd)
setplot const
let vsupply = op1.vsupply
destroy op1

let level  = vector(128)
let supply = vector(128)
let code = 0
while code < 128
  let rest = code
  let bit = 0
  while bit < 7
    let drive = vsupply*(rest - 2*floor(rest/2))
    alter vc$&bit dc = $&drive
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  op
  let const.level[const.code]  = v(out)
  let const.supply[const.code] = -i(Vdac)
  destroy
  setplot const
  let code = code + 1
end

let step = level[1,127] - level[0,126]
let out_min_v      = vecmin(level)
let out_max_v      = vecmax(level)
let code64_v       = level[64]
let step_max_mv    = 1e3*vecmax(step)
let step_min_mv    = 1e3*vecmin(step)
let reversals      = length(step)*(1 - mean(pos(step)))
let dac_current_ua = 1e6*vecmax(supply)
print out_min_v out_max_v code64_v step_max_mv step_min_mv reversals dac_current_ua
.endc

.end
