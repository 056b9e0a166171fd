* supply decoupling, MIM over the array and periphery
.subckt decap VDD VSS
* 10 pF, four 41u squares under the MIM area limit
XCmim1 top VSS cap_cmim w=41u l=41u
XCmim2 top VSS cap_cmim w=41u l=41u
XCmim3 top VSS cap_cmim w=41u l=41u
XCmim4 top VSS cap_cmim w=41u l=41u

* damping near sqrt(L/C) of the 1 nH package, so its ring at 1.6 GHz dies within a cycle
XRdamp VDD top VSS rppd w=20u l=0.5u
.ends decap
