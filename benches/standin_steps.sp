crasurf stand-in delay line against its time step
.include standin_steps.inc
.include @ROOT@/spice/behavioural/delay_line.sp

vdd vdd 0 {vdd}

* Drive a smooth input with no breakpoints, so that its edges fall anywhere on the time grid
* Its mid-swing slope is 0.022 V/ps at 0.7 V, about that of sout.
bin in 0 V = {vdd}*(0.5 + 0.5*tanh(2.5*sin(2*3.14159265*(time - 30p - {phase})/250p)))
xline in win winc 0 0 0 0 0 0 0 0 vdd 0 delay_line

.tran {step} 1300p 0 {step}
.control
set num_threads=1
run
let low = 0.2*@VDD@
let mid = 0.5*@VDD@
let high = 0.8*@VDD@
meas tran in_rise when v(in)=$&mid rise=3
meas tran in_fall when v(in)=$&mid fall=3
meas tran win_rise when v(win)=$&mid rise=3
meas tran win_fall when v(win)=$&mid fall=3
meas tran winc_fall when v(winc)=$&mid fall=3
meas tran winc_rise when v(winc)=$&mid rise=3
meas tran win_rise_20 when v(win)=$&low rise=3
meas tran win_rise_80 when v(win)=$&high rise=3
meas tran win_fall_80 when v(win)=$&high fall=3
meas tran win_fall_20 when v(win)=$&low fall=3
meas tran winc_fall_80 when v(winc)=$&high fall=3
meas tran winc_fall_20 when v(winc)=$&low fall=3
meas tran winc_rise_20 when v(winc)=$&low rise=3
meas tran winc_rise_80 when v(winc)=$&high rise=3
echo "d_rise_ps $&win_rise $&in_rise" > standin_steps.txt
echo "d_fall_ps $&win_fall $&in_fall" >> standin_steps.txt
echo "tauc_rise_ps $&winc_fall $&win_rise" >> standin_steps.txt
echo "tauc_fall_ps $&winc_rise $&win_fall" >> standin_steps.txt
echo "win_rise_ps $&win_rise_80 $&win_rise_20" >> standin_steps.txt
echo "win_fall_ps $&win_fall_20 $&win_fall_80" >> standin_steps.txt
echo "winc_rise_ps $&winc_fall_20 $&winc_fall_80" >> standin_steps.txt
echo "winc_fall_ps $&winc_rise_80 $&winc_rise_20" >> standin_steps.txt
quit
.endc
.end
