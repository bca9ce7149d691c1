# No cal_fail when lock never followed a passing check

After the keep count of the band search was lowered, the logic bench case fb2_stop_mid_window (nominal model, fb2 held low at the logic's input from the middle of the second search window) ended on band 4 with Vctrl at 1.109 V, no lock and no cal_fail. The first window had kept band 4, on which the loop itself settled inside the window, so the Vctrl check passed, and lock never came because the logic counted no fb2 edges. cal_fail came only from a failing check at an end band or from two band steps without lock, so nothing set it, although the design review (DR-7) requires cal_fail within 1024 cycles for a dead fb2.

The sequencer now sets cal_fail when lock has not been declared 256 cycles after a passing check, and the pump stays enabled at the last band. The wait ends once lock is seen, so a later loss of lock does not set cal_fail, and a band forced through the register port has no wait. In 288 runs of the model (32 reference frequencies at tt, ff and ss with the parameter sets fitted to the schematic, at three keep counts) lock was declared 129 cycles after the check every time, one cycle after the lock detector's 128. In the logic bench the case now sets cal_fail at cycle 657. With two band steps before a passing check, the latest path, the third check ends near cycle 651 (as in the case fb2_low_from_reset) and cal_fail follows at about cycle 907.
