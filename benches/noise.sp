Bohem noise bench: the output current noise with both sources on OUT, OUT held at mid-rail
* The macro with its bench sources (benches/fixture.sp), code 16, UP and DN held high (both mirrors
* steered to OUT). OUT is held at VDD/2 by a DC source through a noiseless 10 kOhm (noisy=0), far
* below the pump's output resistance (hundreds of MOhm) and low enough that OUT's own capacitance
* does not shunt the current below 10 MHz (with 100 kOhm the density read 11% low at 1 MHz, the
* same within 1% with 10 kOhm and 1 kOhm: tt, a copy of this deck outside the project). The
* 0 V source Vm carries the pump's output current into that path; Hn turns it into a voltage
* (1 V per A), whose .noise density is the output current noise density in A/rtHz. .noise solves
* its own operating point on this static state: the figure is an estimate of the pump's noise
* with both switches on, not of the gated noise of a locked loop. bohem.post noise reads noise.dat
* and prints the density at 10 kHz, 100 kHz and 1 MHz (pA/rtHz) and the in-band phase noise that it
* implies for the datasheet's synthesizer, in its white-noise form, from the density at 100 kHz:
*   S_phi = (2 pi)^2 N^2 i_n^2 d / Icp^2, N = 402, d = 1e-3 (1 ns reset overlap at 1 MHz),
*   Icp = 20 uA; L = S_phi / 2. Flicker noise gated at d folds as d^2 near DC and is not counted.
* The sparse solver is ngspice's default here: KLU breaks .noise.
.include cells/cp_core.sp
.include cells/cp_top.sp
.include benches/fixture.sp
Vdd vdd 0 {vdd}
Xfx vdd out pump_fixture vnom={vdd} tup=1 tdn=1 per=1 ul=1 dl=1 b4=1
Vm out hm 0
Rh hm hold 10k noisy=0
Vh hold 0 {vdd/2} ac 1
Hn nout 0 Vm 1
.control
set wr_singlescale
set wr_vecnames
noise v(nout) vh dec 20 1k 10meg
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
