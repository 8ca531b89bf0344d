* channel_long: insertion loss of each leg of the long channel between 50 ohm ports
.include $ROOT/benches/channel_long.sp

* Each source is 2 V behind 50 ohm, so the far end's 50 ohm load reads S21 directly.
vsource_p source_p 0 dc 0 ac 2
rsource_p source_p near_p 50
rload_p far_p 0 50
vsource_n source_n 0 dc 0 ac 2
rsource_n source_n near_n 50
rload_n far_n 0 50

xchannel near_p near_n far_p far_n 0 channel_long

.control
set num_threads=1

* read both legs at DC, 320 MHz and 640 MHz
foreach frequency 1 320e6 640e6
  ac lin 1 $frequency $frequency
  let loss_p_db = -db(v(far_p))
  let loss_n_db = -db(v(far_n))
  if $frequency < 1e3
    echo "loss_dc_db = $&loss_p_db"
    echo "loss_dc_db = $&loss_n_db"
  else
    if $frequency < 500e6
      echo "loss_320_db = $&loss_p_db"
      echo "loss_320_db = $&loss_n_db"
    else
      echo "loss_640_db = $&loss_p_db"
      echo "loss_640_db = $&loss_n_db"
    end
  end
end
.endc
.end
