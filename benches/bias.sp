fanmash bias mirror bank
.option num_threads=1

* supply and reference current
vdda vdda 0 {vdd}
iref vdda ibias 10u
rref vdda ibias 10meg

xdut ibias ota vtoi vco vdda 0 fanmash_bias

* load pins through 1 kOhm, stepped 0.6 V, 0.9 V, 1.2 V
vload load 0 pwl(0 0.6 4u 0.6 4.1u 0.9 8u 0.9 8.1u 1.2 12u 1.2)
vmota load mota 0
rota mota ota 1k
vmvtoi load mvtoi 0
rvtoi mvtoi vtoi 1k
vmvco load mvco 0
rvco mvco vco 1k

.control
save i(vmota) i(vmvtoi) i(vmvco) v(ibias)
tran 10n 12u
foreach pin ota vtoi vco
  meas tran at_0v6_{$pin} avg i(vm$pin) from=3u to=4u
  meas tran at_0v9_{$pin} avg i(vm$pin) from=7u to=8u
  meas tran at_1v2_{$pin} avg i(vm$pin) from=11u to=12u
  let current = at_0v9_{$pin}*1e6
  let change = (at_1v2_{$pin}-at_0v6_{$pin})/at_0v9_{$pin}*100
  echo "i_{$pin}_ua = $&current"
  echo "change_{$pin}_pct = $&change"
end
meas tran ibias_pin_v avg v(ibias) from=7u to=8u
.endc
.end
