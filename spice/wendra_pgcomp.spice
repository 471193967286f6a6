* power-good comparator, TAP against VREF, supplied from VOUT

.subckt wendra_pgcomp VOUT VREF TAP PG PGB VSS

* INPUT PAIR
XM1 FIRST TAP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; offset vs TAP load
XM2 MIRROR VREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; bias from VREF, 0.17 uA tt

* LOAD MIRROR
XML1 FIRST MIRROR VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; offset vs settling
XML2 MIRROR MIRROR VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCM MIRROR VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; start-up bias, below

* While VOUT ramps up, MIRROR has to settle to VOUT minus a gate drive, and on its own it
* trails behind, so FIRST reads TAP high and PG can rise below 0.9 V at ss_cold. XCM holds
* MIRROR down during the ramp, which turns the error into a late PG (under 0.4 us).

* SECOND STAGE
XM3 SECOND FIRST VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.75 l=1.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; half the load ratio
XM4 SECOND VREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half of XM2

* BUFFER
XB1N BELOW SECOND VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1P BELOW SECOND VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2N ABOVE BELOW VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2P ABOVE BELOW VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* REFERENCE WATCH
XMW1 WATCH VREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; VREF present
XCW WATCH VOUT sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; WATCH rides VOUT up
XMW2 LEAK VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; off, 2.5x XMW1
XMW3 LEAK LEAK VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW4 WATCH LEAK VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 4x XMW3
XMW5 REFOK WATCH VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMW6 REFOK WATCH VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW7 REFLOST REFOK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW8 REFLOST REFOK VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WATCH sits at VOUT without VREF and at VSS with it, so REFOK and REFLOST read full
* levels. Both states are set by two nfets of one type: XMW1 on VREF against ten times the
* off current of XMW2, which XMW3 and XMW4 mirror onto WATCH. That current is about 0.1 nA
* at ss_cold, so XCW carries WATCH up with VOUT while the rail ramps. At start-up XMW1 pulls
* it down long before VOUT reaches 0.9 V. At 1.0 V WATCH reads VREF as present above 0.14 to
* 0.29 V over the corners. A VREF lost while PG is high drops PG after about 0.1 ms at tt
* and ss_cold, and after 4 us at ff_hot.

* ARMING
XGNA ARMGATE BELOW GATESTACK VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNB GATESTACK REFOK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPA ARMGATE BELOW VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPB ARMGATE REFOK VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA ARMED ARMGATE VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fast arm
XMS ARMED MIRROR VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow arm, 1/48 of XML2
XMR ARMED REFLOST VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA ARMED VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; slow arm 5 us ff_hot to 0.2 ms ss_cold

* PG can rise only once ARMED is high. ARMED is set quickly once the comparator has reported
* TAP below VREF with VREF present, and slowly by XMS whenever VREF is present. A VREF that
* comes up after VOUT leaves TAP above VREF until VREF passes it, so only XMS acts and PG
* stays low for any VOUT below the rising threshold. This holds while VREF rises from 0 to
* 0.45 V within 5 us. At start-up VREF is already present and TAP below it while VOUT
* climbs, so ARMED is high well before VOUT reaches 0.9 V and PG is not delayed. XMS alone
* arms the monitor when VREF arrives with VOUT already above the rising threshold.

* OUTPUT
XNA PGB ABOVE STACK VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB STACK ARMED VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNPA PGB ABOVE VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNPB PGB ARMED VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN PG PGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds PG low at low VOUT
XIP PG PGB VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCP PGB VOUT sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 ; PGB rides VOUT up
XCG PG VSS sky130_fd_pr__cap_mim_m3_1 w=10.8 l=4.7 ; swamps the coupling onto PG

* Below about 0.45 V of VOUT every device here is in weak inversion and carries a few nA,
* while a start-up ramps the rail by about 3 V/us. The nodes then sit where their coupling
* capacitances put them, and PG rose to half of VOUT through its few fF to VOUT, PGB and VREF.
* XCP carries PGB with the rail, so XIN gets the whole of VOUT as gate drive and XIP none,
* and XCG holds PG near VSS until XIN conducts.

.ends wendra_pgcomp
