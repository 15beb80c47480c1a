* ==============================================================================
* settled.spice  initial conditions of a settled converter
* ==============================================================================
* The deck sets ic_vin, ic_vout and ic_vctrl. C1 starts charged to vin and C2
* to 2 vin less the drop of a packet. The VCO starts unbalanced.
* en is low for the first 2 ns, so the operating point has a reset sequencer.
* vref is held too, because the preset switches tie it to vctrl until then.

.ic v(vout)=ic_vout v(xdut.vhi)=ic_vout
+ v(xdut.xcore.xps_x1b)=0 v(xdut.xcore.xps_x1t)=ic_vin
+ v(xdut.xcore.xps_v1)={2*ic_vin} v(xdut.xcore.vmid)={2*ic_vin-0.1} v(xdut.xcore.xps_x2b)=0 v(xdut.xcore.xps_x2t)={ic_vout-0.1}
+ v(xdut.vctrl)=ic_vctrl v(xdut.xamp.vcz)=ic_vctrl v(vref)=0.6
+ v(xdut.vcop)={ic_vin-0.35} v(xdut.vcon)={ic_vin-0.05}
