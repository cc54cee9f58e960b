driver settling against load: 1, 4 and 16 dac units to ground
vsupply vdd 0 {vdd}
vref_source vref_in 0 0.9
rref vref_in vref 10
vbit_source bit_in 0 pwl(0 0 5n 0 5.1n {vdd} 105n {vdd} 105.1n 0)
xbuffer bit bit_in vdd 0 sg13g2_buf_1
x1 bit 0 out1 vref vdd 0 driver
c1 out1 0 68.4f
x4 bit 0 out4 vref vdd 0 driver
c4 out4 0 274f
x16 bit 0 out16 vref vdd 0 driver
c16 out16 0 1.1p

.control
set num_threads=1
tran 20p 200n
meas tran edge_up when v(bit)={vdd/2} rise=1
meas tran edge_down when v(bit)={vdd/2} fall=1
foreach load 1 4 16
  meas tran half_up_$load when v(out$load)=0.45 rise=1
  let error_up = abs(v(out$load) - v(vref))*(time lt 100e-9)
  let error_down = abs(v(out$load))*(time gt 105e-9)
  meas tran settle_up_$load when error_up=0.18m fall=last
  meas tran half_down_$load when v(out$load)=0.45 fall=1
  meas tran settle_down_$load when error_down=0.18m fall=last
end
foreach load 1 4 16
  let delay_up = (half_up_$load - edge_up)*1e9
  let settle_up = (settle_up_$load - edge_up)*1e9
  let delay_down = (half_down_$load - edge_down)*1e9
  let settle_down = (settle_down_$load - edge_down)*1e9
  echo row $load $&delay_up $&settle_up $&delay_down $&settle_down
end
.endc
.end
