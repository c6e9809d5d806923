* cp_core: the core of the Bohem charge pump, the part that is drawn: both enhanced high-swing
* super-Wilson mirrors and the current-steering switches with their dummy branches.
* Ports:
*   VDD, VSS   supply, 1.62 to 1.98 V
*   IIN_UP     node A of the Up mirror; cp_trim sinks the Up reference (10 uA at code 16) from it
*   IIN_DN     node A of the Down mirror; cp_bias sources the Down reference (10 uA) into it
*   VCASP      gate of the Up mirror's M1 cascode (from cp_bias's replica of the Up sampling node)
*   VCASN      gate of the Down mirror's M1 cascode (from cp_bias's replica of the Down sampling node)
*   IBS_N      the Up mirror's level-shifter current, sunk by cp_bias
*   IBS_P      the Down mirror's level-shifter current, sourced by cp_bias
*   UP, DN     CMOS inputs from the phase detector; high steers that mirror onto OUT
*   OUT        to the loop filter, window 0.4 V to VDD - 0.4 V
*   X          the dummy branches' node, held at V(OUT) by cp_follower
* Leaf cells are defined in their own files (cells/cp_mirror_up.sp, cells/cp_mirror_dn.sp,
* cells/cp_switch.sp); this file holds only this level.
.subckt cp_core VDD VSS IIN_UP IIN_DN VCASP VCASN IBS_N IBS_P UP DN OUT X
* Up source: pfet_01v8_lvt enhanced mirror, 20 uA out of pu
XMUP VDD VSS IIN_UP VCASP IBS_N pu cp_mirror_up
* Down sink: nfet_01v8 enhanced mirror, 20 uA into pn
XMDN VDD VSS IIN_DN VCASN IBS_P pn cp_mirror_dn
* steering: pu and pn to OUT or to X
XSW VDD VSS UP DN pu pn OUT X cp_switch
.ends cp_core
