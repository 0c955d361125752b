* VTC feasibility ramp at tt and 27 C with the bias current 2 % high (ideal switches and bias)
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vres=0 vcm=0.9 ib=8u scale=1
.model swm sw vt=0.9 vh=0.05 ron=200 roff=1e12
Vdd vdd 0 1.8
Vcm vcm 0 {vcm}
* phases (period 50 ns, one conversion)
Vrst rst 0 PWL(0 1.8 10n 1.8 10.1n 0)
Vrs2 rs2 0 PWL(0 1.8 10.5n 1.8 10.6n 0)
Vsmp smp 0 PWL(0 0 10.5n 0 10.6n 1.8 13.5n 1.8 13.6n 0)
Vstr str 0 PWL(0 0 14n 0 14.1n 1.8 40n 1.8 40.1n 0)
Vstrb strb 0 PWL(0 1.8 14n 1.8 14.1n 0 40n 0 40.1n 1.8)
* CDAC top plates, precharged then released
Vtp tpi 0 {vcm+vres/2}
Vtn tni 0 {vcm-vres/2}
Vpre pre 0 PWL(0 1.8 9n 1.8 9.1n 0)
Sp tpi tp pre 0 swm
Sn tni tn pre 0 swm
Cdp tp 0 1p
Cdn tn 0 1p
* bias mirror (ideal reference)
Ibias vdd nb {ib*scale}
XMB nb nb 0 0 sky130_fd_pr__nfet_01v8 W=8 L=8
.subckt half t s x y out vdd vcm nb rst smp str strb ls rs2
S1 t s smp 0 swm
S2 s vcm rst 0 swm
XCS s 0 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCL s ls sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCC s x sky130_fd_pr__cap_mim_m3_1 W=8 L=8
S3 x y rst 0 swm
XMD d nb 0 0 sky130_fd_pr__nfet_01v8 W=8 L=8
XMS s str d 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMU vcm strb d 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XIN y x 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5
XIP y x vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XC2 y x2 sky130_fd_pr__cap_mim_m3_1 W=8 L=8
S4 x2 y2 rs2 0 swm
XJN y2 x2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5
XJP y2 x2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XA1 z y2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XA2 z y2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XB1 out z 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XB2 out z vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
.ends
Vls ls 0 PWL(0 0 14n 0 14.1n 1.8)
Vlsn lsn 0 PWL(0 0 14n 0 14.1n 1.8)
Xp tp sp xp yp outp vdd vcm nb rst smp str strb ls rs2 half
Xn tn sn xn yn outn vdd vcm nb rst smp str strb lsn rs2 half
* pedestal on the P side, equal dummy on the N side
XCPp sp ped sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCPn sn 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
Vped ped 0 PWL(0 0 14n 0 14.1n 1.8)
.control
set num_threads=1

foreach factor 1 1.02
  alterparam scale = $factor
  foreach v 0 0.025
    alterparam vres = $v
    reset
    tran 10p 40n

    * -1 marks a missing edge, because a failed meas keeps the old value
    let tcp = -1
    let tcn = -1
    meas tran tcp when v(outp)=0.9 fall=1 from=14n
    meas tran tcn when v(outn)=0.9 fall=1 from=14n
    let up = tcp - 14e-9
    let un = tcn - 14e-9
    echo point $factor $v $&up $&un
  end
end
.endc
.end
