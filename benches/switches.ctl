*ng_script
* integrator switch controls from in_on, cal_on, rst_on, dac_on and clamp_on
let level = $in_on*$supply
alter vinen dc=$&level
let level = (1 - $in_on)*$supply
alter vinenb dc=$&level
let level = $cal_on*$supply
alter vcal dc=$&level
let level = (1 - $cal_on)*$supply
alter vcalb dc=$&level
let level = $rst_on*$supply
alter vrst dc=$&level
let level = (1 - $rst_on)*$supply
alter vrstb dc=$&level
let level = $dac_on*$supply
alter vdacen dc=$&level
let level = $clamp_on*$supply
alter vdacclamp dc=$&level
