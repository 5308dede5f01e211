Level shifter on its heaviest loads
.include sg13g2_stdcell.spice
.include spice/ns_switch6.sp
.include spice/ns_column.sp

.param vdd=1.2 vddh=3.3 avdd=1.2

* supplies; the shifters alone draw from VDDH, the columns from AVDD
vdvdd DVDD 0 {vdd}
vavdd AVDD 0 {avdd}
vvddh VDDH 0 {vddh}
vvss VSS 0 0
vtie TIEH 0 {vddh}

* logic input, high at the operating point so that no sampling plate floats
vin INS 0 pwl(0 {vdd} 20n {vdd} 21n 0 120n 0 121n {vdd})
rin INS INR 1k
xbuffer IN INR DVDD VSS sg13g2_buf_1

* shifter under test on PHSH: the Ss gates of six columns
xshift_phs IN PHSH DVDD VDDH VSS ns_lvlsh
xwire_phs PHSH VSS cparasitic c=15f
vlevel LEVEL 0 1.6
vref REFS 0 0.6
rref REFS REF 1k
rch0 LEVEL CH0 1k
rch1 LEVEL CH1 1k
rch2 LEVEL CH2 1k
rch3 LEVEL CH3 1k
rch4 LEVEL CH4 1k
rch5 LEVEL CH5 1k
* Each column holds its auto-zero closed with no bias, so XP and XN sit at AVDD.
xcolumn0 CH0 REF REF PHSH TIEH TIEH VSS VSS CMP0 VSS VSS VSS AVDD AVDD VSS ns_column
xcolumn1 CH1 REF REF PHSH TIEH TIEH VSS VSS CMP1 VSS VSS VSS AVDD AVDD VSS ns_column
xcolumn2 CH2 REF REF PHSH TIEH TIEH VSS VSS CMP2 VSS VSS VSS AVDD AVDD VSS ns_column
xcolumn3 CH3 REF REF PHSH TIEH TIEH VSS VSS CMP3 VSS VSS VSS AVDD AVDD VSS ns_column
xcolumn4 CH4 REF REF PHSH TIEH TIEH VSS VSS CMP4 VSS VSS VSS AVDD AVDD VSS ns_column
xcolumn5 CH5 REF REF PHSH TIEH TIEH VSS VSS CMP5 VSS VSS VSS AVDD AVDD VSS ns_column

* shifter under test on SELH1: six matrix switches, buses and channels at 1.6 V
xshift_sel IN SELH1 DVDD VDDH VSS ns_lvlsh
xwire_sel SELH1 VSS cparasitic c=15f
rcol0 LEVEL COL0 1k
rcol1 LEVEL COL1 1k
rcol2 LEVEL COL2 1k
rcol3 LEVEL COL3 1k
rcol4 LEVEL COL4 1k
rcol5 LEVEL COL5 1k
rout0 LEVEL OUT0 1k
rout1 LEVEL OUT1 1k
rout2 LEVEL OUT2 1k
rout3 LEVEL OUT3 1k
rout4 LEVEL OUT4 1k
rout5 LEVEL OUT5 1k
xmatrix COL0 COL1 COL2 COL3 COL4 COL5 OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 SELH1 VSS VSS TIEH VSS VSS ns_switch6

.control
set num_threads=1
save v(in) v(phsh) v(selh1) v(dvdd) v(vddh) i(vvddh)
tran 0.05n 220n 0 0.2n
let half_dvdd = v(dvdd)[0] / 2
let half_vddh = v(vddh)[0] / 2

* delays from the shifter input to the line
meas tran fall_phs trig v(in) val=$&half_dvdd fall=1 targ v(phsh) val=$&half_vddh fall=1
meas tran rise_phs trig v(in) val=$&half_dvdd rise=1 targ v(phsh) val=$&half_vddh rise=1
meas tran fall_sel trig v(in) val=$&half_dvdd fall=1 targ v(selh1) val=$&half_vddh fall=1
meas tran rise_sel trig v(in) val=$&half_dvdd rise=1 targ v(selh1) val=$&half_vddh rise=1

* settled levels and supply current
meas tran low_phs find v(phsh) at=115n
meas tran low_sel find v(selh1) at=115n
meas tran high_phs find v(phsh) at=215n
meas tran high_sel find v(selh1) at=215n
meas tran idle_low avg i(vvddh) from=100n to=115n
meas tran idle_high avg i(vvddh) from=200n to=215n

* report the worse shifter
let fall_ns = fall_phs * 1e9
let rise_ns = rise_phs * 1e9
let low_v = low_phs
let high_v = high_phs
if fall_sel * 1e9 > fall_ns
  let fall_ns = fall_sel * 1e9
end
if rise_sel * 1e9 > rise_ns
  let rise_ns = rise_sel * 1e9
end
if low_sel > low_v
  let low_v = low_sel
end
if high_sel < high_v
  let high_v = high_sel
end
let delay_ns = fall_ns
if rise_ns > delay_ns
  let delay_ns = rise_ns
end
let idle_na = abs(idle_low) * 1e9
if abs(idle_high) * 1e9 > idle_na
  let idle_na = abs(idle_high) * 1e9
end
echo "fall_ns = $&fall_ns"
echo "rise_ns = $&rise_ns"
echo "delay_ns = $&delay_ns"
echo "low_v = $&low_v"
echo "high_v = $&high_v"
echo "idle_na = $&idle_na"
.endc
.end
