* amp_recover  amplifier recovery after a strong carrier burst
* ============================================================================
* amp_recover.sp  2 ms bursts of 100 and 300 mV, then no carrier
* ============================================================================
.include ../cells/rouself.spice
.include ../cells/amp.spice
.include ../cells/detector.spice
.include ../cells/trim_dac.spice
.include ../cells/comparator.spice
.include ../cells/bias.spice
.include ../cells/recovery.spice
.include harness.spice

* ----------------------------------------------------------------------------
* Supply, reference and code 10000
* ----------------------------------------------------------------------------
vsupply  vdd 0 {vdd}
iref_src vdd iref 20n
rref     vdd iref 1g
rtrim4   trim4 vdd 1k
rtrim3   trim3 0 1k
rtrim2   trim2 0 1k
rtrim1   trim1 0 1k
rtrim0   trim0 0 1k

* ----------------------------------------------------------------------------
* Coil with a 2 ms burst from 0.5 ms to 2.5 ms
* ----------------------------------------------------------------------------
* The second source starts exactly 250 cycles after the first, in antiphase.
* 5.15 mV of EMF gives 100 mV at lf_in once the tank has settled
* (0.206 mV for 4 mV in amp_burst).
.param emf_peak = 5.15m
vburst emf  emf2 dc 0 sin(0 {emf_peak}  125k 0.5m)
vstop  emf2 0    dc 0 sin(0 {-emf_peak} 125k 2.5m)
xcoil  emf   lf_in 0 coil

xmacro vdd 0 lf_in iref trim4 trim3 trim2 trim1 trim0 data rouself
xload  data vdd 0 data_load

.control
set num_threads=1
let burst_end = 2.5m
let window = 1m
let first_mv = 100
let last_mv = 300
let peak_mv = first_mv

dowhile peak_mv le last_mv
  save v(vdd) v(lf_in) v(data) v(xmacro.amp_out) v(xmacro.pull) v(xmacro.blank)
  tran 160n 3.6m 0 160n

  * rest and 1 ms after the burst, over whole carrier periods
  meas tran out_rest  avg v(xmacro.amp_out) from=0.1m  to=0.5m
  meas tran out_after avg v(xmacro.amp_out) from=3.5m  to=3.58m
  meas tran lf_in_max max v(lf_in) from=2.0m to=2.4m
  let shift_mv = abs(out_after - out_rest) * 1e3
  let lf_in_mv = lf_in_max * 1e3

  * pull and blanking, counted from the burst's end
  let half = 0.5 * v(vdd)[0]
  meas tran pull_on   when v(xmacro.pull)=$&half  rise=1 td=0.6m
  meas tran pull_off  when v(xmacro.pull)=$&half  fall=1 td=0.6m
  meas tran blank_on  when v(xmacro.blank)=$&half rise=1 td=0.6m
  meas tran blank_off when v(xmacro.blank)=$&half fall=1 td=0.6m
  let pull_start_us = (pull_on - burst_end) * 1e6
  let pull_us       = (pull_off - pull_on) * 1e6
  let blank_end_us  = (blank_off - burst_end) * 1e6

  * Data is high at the burst's end while the tank rings down. Rises and
  * high time count only after it first falls, and a pin that never falls
  * within the window counts as one toggle.
  let times = time
  let levels = v(data)
  let points = length(times)
  let k = 0
  let fell = 0
  let rises = 0
  let high_s = 0
  dowhile k lt points - 1
    if times[k] ge burst_end
      if times[k] lt burst_end + window
        if levels[k] lt half
          let fell = 1
        end
        if fell eq 1
          if levels[k] ge half
            let high_s = high_s + times[k + 1] - times[k]
          end
          if levels[k] lt half
            if levels[k + 1] ge half
              let rises = rises + 1
            end
          end
        end
      end
    end
    let k = k + 1
  end
  if fell eq 0
    let rises = 1
    let high_s = window
  end
  let high_us = high_s * 1e6

  if peak_mv eq first_mv
    let shift_100_mv       = shift_mv
    let lf_in_100_mv       = lf_in_mv
    let pull_start_100_us  = pull_start_us
    let pull_100_us        = pull_us
    let blank_end_100_us   = blank_end_us
    let data_rises_100     = rises
    let data_high_100_us   = high_us
    echo "shift_100_mv = $&shift_100_mv"
    echo "lf_in_100_mv = $&lf_in_100_mv"
    echo "pull_start_100_us = $&pull_start_100_us"
    echo "pull_100_us = $&pull_100_us"
    echo "blank_end_100_us = $&blank_end_100_us"
    echo "data_rises_100 = $&data_rises_100"
    echo "data_high_100_us = $&data_high_100_us"
  else
    let shift_300_mv       = shift_mv
    let lf_in_300_mv       = lf_in_mv
    let pull_start_300_us  = pull_start_us
    let pull_300_us        = pull_us
    let blank_end_300_us   = blank_end_us
    let data_rises_300     = rises
    let data_high_300_us   = high_us
    echo "shift_300_mv = $&shift_300_mv"
    echo "lf_in_300_mv = $&lf_in_300_mv"
    echo "pull_start_300_us = $&pull_start_300_us"
    echo "pull_300_us = $&pull_300_us"
    echo "blank_end_300_us = $&blank_end_300_us"
    echo "data_rises_300 = $&data_rises_300"
    echo "data_high_300_us = $&data_high_300_us"
  end
  if peak_mv eq first_mv
    wrdata amp_recover_100.dat v(xmacro.amp_out) v(data) v(xmacro.pull) v(xmacro.blank)
  else
    wrdata amp_recover_300.dat v(xmacro.amp_out) v(data) v(xmacro.pull) v(xmacro.blank)
  end
  destroy all

  let peak_mv = peak_mv + 200
  let emf_v = 5.15m * peak_mv / first_mv
  alterparam emf_peak = $&emf_v
  reset
end
.endc
.end
