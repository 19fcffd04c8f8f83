Nevtik generator loop stability
.include $ROOT/spice/nevtik_generator.spice

* supply
vsup vsup 0 {vdd}
rsup vsup vdda 10

* generator opened at each clamp output
* The parts are wired as nevtik_generator wires them, with a 0 V source and
* a current source at each clamp output for the two injections. The loops are
* broken inside the cell, so this deck includes the generator's schematic
* itself and stays on the schematic once the cell is drawn.
xcore vdda 0 pg pg2 nb iptat iref ve1 vr1 vr2 taila tailb pc nevtik_generator_core
xcla vdda 0 ve1 vr1 pga taila pc nb nevtik_clamp_a
xclb vdda 0 ve1 vr2 pgb tailb nevtik_clamp_b
xstart vdda 0 pg nb nevtik_startup
vinja pg pga dc 0 ac 0
iinja 0 pg dc 0 ac 0
vinjb pg2 pgb dc 0 ac 0
iinjb 0 pg2 dc 0 ac 0

* estimated wire loads of the drawn cell
* The cell's schematic carries none, because its layout is extracted, so the
* deck adds them on the nets it reaches. PG runs to every source.
cwpg pg 0 20f
cwpg2 pg2 0 10f
cwnb nb 0 10f
cwve1 ve1 0 5f
cwvr1 vr1 0 5f
cwvr2 vr2 0 5f
cwtaila taila 0 3f
cwtailb tailb 0 3f

* integrator inputs as loads
vliptat iptat 0 0.9
vliref iref 0 0.9

.control
set num_threads=1

* loop A, voltage then current injection
alter vinja acmag=1
ac dec 20 10 100meg
let tva = -v(pga)/v(pg)
alter vinja acmag=0
alter iinja acmag=1
ac dec 20 10 100meg
let ia = i(vinja)
let tia = ia/(1 - ia)
let tva2 = ac1.tva
let loopa = (tva2*tia - 1)/(tva2 + tia + 2)
let maga = mag(loopa)
let pha = 180/pi*cph(loopa)
let dca = maga[0]
meas ac fca when maga=1 fall=1
meas ac pca find pha at=fca
let pma = 180 + pca
set dc_gain_a = "$&dca"
set unity_a = "$&fca"
set margin_a = "$&pma"
alter iinja acmag=0

* loop B
alter vinjb acmag=1
ac dec 20 10 100meg
let tvb = -v(pgb)/v(pg2)
alter vinjb acmag=0
alter iinjb acmag=1
ac dec 20 10 100meg
let ib = i(vinjb)
let tib = ib/(1 - ib)
let tvb2 = ac3.tvb
let loopb = (tvb2*tib - 1)/(tvb2 + tib + 2)

let magb = mag(loopb)
let phb = 180/pi*cph(loopb)
let dcb = magb[0]
meas ac fcb when magb=1 fall=1
meas ac pcb find phb at=fcb
let pmb = 180 + pcb

* worst of the two loops
let worst = pmb
if $margin_a < pmb
  let worst = $margin_a
end
echo "dc_gain_a = $dc_gain_a"
echo "dc_gain_b = $&dcb"
echo "unity_a_hz = $unity_a"
echo "unity_b_hz = $&fcb"
echo "phase_margin_a_deg = $margin_a"
echo "phase_margin_b_deg = $&pmb"
echo "phase_margin_deg = $&worst"
.endc
.end
