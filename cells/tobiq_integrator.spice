* Tobiq integrator
.subckt tobiq_integrator VG OUT FB VMID T0 T1 T2 T3 IB VDD VSS
XOTA VMID VG OUT IB VDD VSS tobiq_ota
XBANK FB VG VMID T0 T1 T2 T3 IB VDD VSS tobiq_capbank

* estimated wire loads
CWVG VG VSS 15f $ estimated wire load, virtual ground to bank and resistors
CWOUT OUT VSS 10f $ estimated wire load, OTA output to the FB junction
.ends tobiq_integrator
