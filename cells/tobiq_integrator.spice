* Tobiq integrator
.subckt tobiq_integrator VG OUT FB VMID T0 T1 T2 T3 IB VDD VSS
XOTA VMID VG OUT IB VDD VSS tobiq_ota
XBANK FB VG VMID T0 T1 T2 T3 IB VDD VSS tobiq_capbank


.ends tobiq_integrator
