abbcal_subdrive Vod against temperature and supply at the code found at the corner, no recalibration

.param vdd=1.8 iref=100u rload=50 code=0

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/xschem/ref_mirror.spice
.include ../build/xschem/gate_bus.spice
.include ../build/xschem/main_source.spice
.include ../build/xschem/trim_array.spice
.include ../build/xschem/predriver.spice
.include ../build/xschem/hbridge.spice
.include ../build/xschem/sense_res.spice
.include ../build/xschem/cmfb_amp.spice
.include ../build/xschem/sink.spice
.include ../model/driver_block.spice

vdd vdd 0 {vdd}
iiref iref 0 {iref}
riref iref 0 1meg
ciref iref 0 10p
vvcm vcm_src 0 0.75
rvcm vcm_src vcm 1k
cvcm vcm 0 100p

* the simulator's temperature, as a voltage
btemp celsius 0 v=temper
rtemp celsius 0 1meg

* Code bits at 0 or VDD, set by the search below. They follow VDD through the supply sweep, as
* the controller's outputs would.
ecode0 a0 0 vdd 0 {floor(code/1)-2*floor(code/2)}
ecode1 a1 0 vdd 0 {floor(code/2)-2*floor(code/4)}
ecode2 a2 0 vdd 0 {floor(code/4)-2*floor(code/8)}
ecode3 a3 0 vdd 0 {floor(code/8)-2*floor(code/16)}
ecode4 a4 0 vdd 0 {floor(code/16)-2*floor(code/32)}
ecode5 a5 0 vdd 0 {floor(code/32)-2*floor(code/64)}
ecode6 a6 0 vdd 0 {floor(code/64)-2*floor(code/128)}

xdrv vdd 0 iref vcm a0 a1 a2 a3 a4 a5 a6 outp outn driver_block
rload outp outn {rload}
coutp outp 0 2p
coutn outn 0 2p

.control
* Each op makes a new plot, so the search state is kept in variables.
* Lowest code with Vod at or above Vref- (497 mV), as the loop finds it from code 0
set low = 0
set high = 127
while $low < $high
  let middle = floor(($low + $high) / 2)
  set middle = "$&middle"
  alterparam code = $middle
  reset
  op
  let vod = v(outp) - v(outn)
  if vod ge 0.497
    set high = $middle
  else
    let next = $middle + 1
    set low = "$&next"
  end
end
alterparam code = $low
reset
op
let code_cal = $low
print code_cal
let vod_mv = 1e3 * (v(outp) - v(outn))
print vod_mv
let supply = v(vdd)
let celsius = v(celsius)
echo "code_cal $low" > vod_conditions_params.txt
echo "vdd $&supply" >> vod_conditions_params.txt
echo "temp $&celsius" >> vod_conditions_params.txt

set wr_singlescale
set wr_vecnames

* supply, at the corner's temperature
dc vdd 1.62 1.98 0.01
let vod = v(outp) - v(outn)
wrdata vod_supply.txt vod
let vod_low_supply_mv = 1e3 * vod[0]
let vod_high_supply_mv = 1e3 * vod[length(vod) - 1]
print vod_low_supply_mv vod_high_supply_mv

* temperature, at the corner's supply; the source is back at its own value after the sweep
dc temp -40 85 5
let vod = v(outp) - v(outn)
wrdata vod_temperature.txt vod
let vod_cold_mv = 1e3 * vod[0]
let vod_hot_mv = 1e3 * vod[length(vod) - 1]
print vod_cold_mv vod_hot_mv

* the corner's temperature, which ngspice restores after a temperature sweep
op
let vod_after_mv = 1e3 * (v(outp) - v(outn))
print vod_after_mv
.endc

.end
