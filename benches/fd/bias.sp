fd bias bench: the six IX and IY copies of bias_fd into OTA-like PMOS diode loads

.param iy=1u

VDD vdd 0 {vdd}
VSS vss 0 0
IX vdd ix 10u
IY vdd iy {iy}

XDUT vdd vss ix iy ixo1 ixo2 ixo3 ixo4 ixo5 ixo6 iyo1 iyo2 iyo3 iyo4 iyo5 iyo6 bias_fd

* loads as in the OTA, each read through a 0 V source
XLX1 lx1 lx1 vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XLX2 lx2 lx2 vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XLX3 lx3 lx3 vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XLX4 lx4 lx4 vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XLX5 lx5 lx5 vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.5p ad=3.5p ps=20.68u pd=20.68u
XLX6 lx6 lx6 vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.6p ad=3.6p ps=20.68u pd=20.68u
XLY1 ly1 ly1 vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XLY2 ly2 ly2 vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XLY3 ly3 ly3 vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XLY4 ly4 ly4 vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XLY5 ly5 ly5 vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.5p ad=3.5p ps=20.68u pd=20.68u
XLY6 ly6 ly6 vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.6p ad=3.6p ps=20.68u pd=20.68u
VMX1 lx1 ixo1 0
VMX2 lx2 ixo2 0
VMX3 lx3 ixo3 0
VMX4 lx4 ixo4 0
VMX5 lx5 ixo5 0
VMX6 lx6 ixo6 0
VMY1 ly1 iyo1 0
VMY2 ly2 iyo2 0
VMY3 ly3 iyo3 0
VMY4 ly4 iyo4 0
VMY5 ly5 iyo5 0
VMY6 ly6 iyo6 0

.control
let ix_err = vector(2)
let iy_err = vector(2)
let ix_pair = vector(2)
let iy_pair = vector(2)
let margin = 10
let run = 0
foreach current 1e-6 10e-6
  alter @iy[dc] = $current
  op
  let ix_copy = vector(6)
  let iy_copy = vector(6)
  let ix_copy[0] = i(vmx1)
  let ix_copy[1] = i(vmx2)
  let ix_copy[2] = i(vmx3)
  let ix_copy[3] = i(vmx4)
  let ix_copy[4] = i(vmx5)
  let ix_copy[5] = i(vmx6)
  let iy_copy[0] = i(vmy1)
  let iy_copy[1] = i(vmy2)
  let iy_copy[2] = i(vmy3)
  let iy_copy[3] = i(vmy4)
  let iy_copy[4] = i(vmy5)
  let iy_copy[5] = i(vmy6)
  let ix_err[run] = vecmax(abs(ix_copy / 10e-6 - 1))
  let iy_err[run] = vecmax(abs(iy_copy / $current - 1))
  let ix_pair[run] = ix_copy[0] / ix_copy[1] - 1
  let iy_pair[run] = iy_copy[0] / iy_copy[1] - 1
  let bias_current = -i(vdd) - 6 * mean(ix_copy) - 6 * mean(iy_copy)

  * Vds - vdss of every MOS in the block
  let margin = min(margin, @n.xdut.xmcx0.nsg13_hv_nmos[vds] - @n.xdut.xmcx0.nsg13_hv_nmos[vdss])
  let margin = min(margin, @n.xdut.xmcx1.nsg13_hv_nmos[vds] - @n.xdut.xmcx1.nsg13_hv_nmos[vdss])
  let margin = min(margin, @n.xdut.xmcx2.nsg13_hv_nmos[vds] - @n.xdut.xmcx2.nsg13_hv_nmos[vdss])
  let margin = min(margin, @n.xdut.xmcx3.nsg13_hv_nmos[vds] - @n.xdut.xmcx3.nsg13_hv_nmos[vdss])
  let margin = min(margin, @n.xdut.xmcx4.nsg13_hv_nmos[vds] - @n.xdut.xmcx4.nsg13_hv_nmos[vdss])
  let margin = min(margin, @n.xdut.xmcx5.nsg13_hv_nmos[vds] - @n.xdut.xmcx5.nsg13_hv_nmos[vdss])
  let margin = min(margin, @n.xdut.xmcx6.nsg13_hv_nmos[vds] - @n.xdut.xmcx6.nsg13_hv_nmos[vdss])
  let margin = min(margin, @n.xdut.xmx0.nsg13_hv_nmos[vds] - @n.xdut.xmx0.nsg13_hv_nmos[vdss])
  let margin = min(margin, @n.xdut.xmx1.nsg13_hv_nmos[vds] - @n.xdut.xmx1.nsg13_hv_nmos[vdss])
  let margin = min(margin, @n.xdut.xmx2.nsg13_hv_nmos[vds] - @n.xdut.xmx2.nsg13_hv_nmos[vdss])
  let margin = min(margin, @n.xdut.xmx3.nsg13_hv_nmos[vds] - @n.xdut.xmx3.nsg13_hv_nmos[vdss])
  let margin = min(margin, @n.xdut.xmx4.nsg13_hv_nmos[vds] - @n.xdut.xmx4.nsg13_hv_nmos[vdss])
  let margin = min(margin, @n.xdut.xmx5.nsg13_hv_nmos[vds] - @n.xdut.xmx5.nsg13_hv_nmos[vdss])
  let margin = min(margin, @n.xdut.xmx6.nsg13_hv_nmos[vds] - @n.xdut.xmx6.nsg13_hv_nmos[vdss])
  let margin = min(margin, @n.xdut.xmcy0.nsg13_hv_nmos[vds] - @n.xdut.xmcy0.nsg13_hv_nmos[vdss])
  let margin = min(margin, @n.xdut.xmcy1.nsg13_hv_nmos[vds] - @n.xdut.xmcy1.nsg13_hv_nmos[vdss])
  let margin = min(margin, @n.xdut.xmcy2.nsg13_hv_nmos[vds] - @n.xdut.xmcy2.nsg13_hv_nmos[vdss])
  let margin = min(margin, @n.xdut.xmcy3.nsg13_hv_nmos[vds] - @n.xdut.xmcy3.nsg13_hv_nmos[vdss])
  let margin = min(margin, @n.xdut.xmcy4.nsg13_hv_nmos[vds] - @n.xdut.xmcy4.nsg13_hv_nmos[vdss])
  let margin = min(margin, @n.xdut.xmcy5.nsg13_hv_nmos[vds] - @n.xdut.xmcy5.nsg13_hv_nmos[vdss])
  let margin = min(margin, @n.xdut.xmcy6.nsg13_hv_nmos[vds] - @n.xdut.xmcy6.nsg13_hv_nmos[vdss])
  let margin = min(margin, @n.xdut.xmy0.nsg13_hv_nmos[vds] - @n.xdut.xmy0.nsg13_hv_nmos[vdss])
  let margin = min(margin, @n.xdut.xmy1.nsg13_hv_nmos[vds] - @n.xdut.xmy1.nsg13_hv_nmos[vdss])
  let margin = min(margin, @n.xdut.xmy2.nsg13_hv_nmos[vds] - @n.xdut.xmy2.nsg13_hv_nmos[vdss])
  let margin = min(margin, @n.xdut.xmy3.nsg13_hv_nmos[vds] - @n.xdut.xmy3.nsg13_hv_nmos[vdss])
  let margin = min(margin, @n.xdut.xmy4.nsg13_hv_nmos[vds] - @n.xdut.xmy4.nsg13_hv_nmos[vdss])
  let margin = min(margin, @n.xdut.xmy5.nsg13_hv_nmos[vds] - @n.xdut.xmy5.nsg13_hv_nmos[vdss])
  let margin = min(margin, @n.xdut.xmy6.nsg13_hv_nmos[vds] - @n.xdut.xmy6.nsg13_hv_nmos[vdss])
  let margin = min(margin, @n.xdut.xclx.nsg13_hv_nmos[vds] - @n.xdut.xclx.nsg13_hv_nmos[vdss])
  let run = run + 1
end

let ix_copy_err_pct = 100 * vecmax(ix_err)
let iy_copy_err_pct = 100 * vecmax(iy_err)
let bias_current_ua = 1e6 * bias_current
let sat_margin_mv = 1e3 * margin
let ix_pair_pct = 100 * ix_pair[1]
let iy_1u_pair_pct = 100 * iy_pair[0]
let iy_10u_pair_pct = 100 * iy_pair[1]
print ix_copy_err_pct iy_copy_err_pct bias_current_ua sat_margin_mv
print ix_pair_pct iy_1u_pair_pct iy_10u_pair_pct
.endc
.end
