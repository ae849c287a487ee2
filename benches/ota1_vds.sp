ota1 drain-source headroom in the integrating phase

.include benches/ota1_fixture.sp

cs1p vgn vcmi 0.5p
cs1n vgp vcmi 0.5p
ci1p outp vgn 1p
ci1n outn vgp 1p
clp outp vss 0.5p
cln outn vss 0.5p
cvgp vgp vss 5f
cvgn vgn vss 5f

.control
op
let shift = v(vcm) - v(vcmi) - v(offset)
set shift = $&shift
alter vshp dc = $shift
alter vshn dc = $shift
set target = $&v(vcm)
let low = v(vbn) - 0.1
let high = v(vbn) + 0.1
set low = $&low
set high = $&high

* cmfb control set for an output common mode at vcm
repeat 24
  let middle = ($low + $high)/2
  set middle = $&middle
  alter vaid dc = $middle
  op
  if (v(outp) + v(outn))/2 > $target
    set low = $middle
  else
    set high = $middle
  end
end

* the lines from the next one on are typed out by tools/vds_table.py from the ota1 netlist
* margins of the amplifier devices, switches left out
let m_tail_margin_mv = 1000*(abs(@m.xdut.xm_tail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm_tail.msky130_fd_pr__pfet_01v8[vdsat]))
let m_in_p_margin_mv = 1000*(abs(@m.xdut.xm_in_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm_in_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_in_n_margin_mv = 1000*(abs(@m.xdut.xm_in_n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm_in_n.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_long_n_src_margin_mv = 1000*(abs(@m.xdut.xm_long_n_src.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm_long_n_src.msky130_fd_pr__pfet_01v8[vdsat]))
let m_long_n_diode_margin_mv = 1000*(abs(@m.xdut.xm_long_n_diode.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm_long_n_diode.msky130_fd_pr__nfet_01v8[vdsat]))
let m_long_p_src_margin_mv = 1000*(abs(@m.xdut.xm_long_p_src.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm_long_p_src.msky130_fd_pr__nfet_01v8[vdsat]))
let m_long_p_diode_margin_mv = 1000*(abs(@m.xdut.xm_long_p_diode.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm_long_p_diode.msky130_fd_pr__pfet_01v8[vdsat]))
let m_sink_p_margin_mv = 1000*(abs(@m.xdut.xm_sink_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm_sink_p.msky130_fd_pr__nfet_01v8[vdsat]))
let m_sink_cm_p_margin_mv = 1000*(abs(@m.xdut.xm_sink_cm_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm_sink_cm_p.msky130_fd_pr__nfet_01v8[vdsat]))
let m_ncas_p_margin_mv = 1000*(abs(@m.xdut.xm_ncas_p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm_ncas_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let m_pcas_p_margin_mv = 1000*(abs(@m.xdut.xm_pcas_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm_pcas_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_top_p_margin_mv = 1000*(abs(@m.xdut.xm_top_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm_top_p.msky130_fd_pr__pfet_01v8[vdsat]))
let m_sink_n_margin_mv = 1000*(abs(@m.xdut.xm_sink_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm_sink_n.msky130_fd_pr__nfet_01v8[vdsat]))
let m_sink_cm_n_margin_mv = 1000*(abs(@m.xdut.xm_sink_cm_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm_sink_cm_n.msky130_fd_pr__nfet_01v8[vdsat]))
let m_ncas_n_margin_mv = 1000*(abs(@m.xdut.xm_ncas_n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm_ncas_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let m_pcas_n_margin_mv = 1000*(abs(@m.xdut.xm_pcas_n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm_pcas_n.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_top_n_margin_mv = 1000*(abs(@m.xdut.xm_top_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm_top_n.msky130_fd_pr__pfet_01v8[vdsat]))
let n_aux_tail_margin_mv = 1000*(abs(@m.xdut.xn_aux_tail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xn_aux_tail.msky130_fd_pr__pfet_01v8[vdsat]))
let n_aux_in_p_margin_mv = 1000*(abs(@m.xdut.xn_aux_in_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xn_aux_in_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let n_aux_sink_p_margin_mv = 1000*(abs(@m.xdut.xn_aux_sink_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xn_aux_sink_p.msky130_fd_pr__nfet_01v8[vdsat]))
let n_aux_ncas_p_margin_mv = 1000*(abs(@m.xdut.xn_aux_ncas_p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xn_aux_ncas_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let n_aux_pcas_p_margin_mv = 1000*(abs(@m.xdut.xn_aux_pcas_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xn_aux_pcas_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let n_aux_top_p_margin_mv = 1000*(abs(@m.xdut.xn_aux_top_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xn_aux_top_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let n_aux_in_n_margin_mv = 1000*(abs(@m.xdut.xn_aux_in_n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xn_aux_in_n.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let n_aux_sink_n_margin_mv = 1000*(abs(@m.xdut.xn_aux_sink_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xn_aux_sink_n.msky130_fd_pr__nfet_01v8[vdsat]))
let n_aux_ncas_n_margin_mv = 1000*(abs(@m.xdut.xn_aux_ncas_n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xn_aux_ncas_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let n_aux_pcas_n_margin_mv = 1000*(abs(@m.xdut.xn_aux_pcas_n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xn_aux_pcas_n.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let n_aux_top_n_margin_mv = 1000*(abs(@m.xdut.xn_aux_top_n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xn_aux_top_n.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let n_aux_cm_tail_margin_mv = 1000*(abs(@m.xdut.xn_aux_cm_tail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xn_aux_cm_tail.msky130_fd_pr__nfet_01v8[vdsat]))
let n_aux_cm_sense_p_margin_mv = 1000*(abs(@m.xdut.xn_aux_cm_sense_p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xn_aux_cm_sense_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let n_aux_cm_sense_n_margin_mv = 1000*(abs(@m.xdut.xn_aux_cm_sense_n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xn_aux_cm_sense_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let n_aux_cm_ref_margin_mv = 1000*(abs(@m.xdut.xn_aux_cm_ref.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xn_aux_cm_ref.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let n_aux_cm_diode_margin_mv = 1000*(abs(@m.xdut.xn_aux_cm_diode.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xn_aux_cm_diode.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let n_aux_cm_dump_diode_margin_mv = 1000*(abs(@m.xdut.xn_aux_cm_dump_diode.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xn_aux_cm_dump_diode.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let p_aux_tail_margin_mv = 1000*(abs(@m.xdut.xp_aux_tail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xp_aux_tail.msky130_fd_pr__nfet_01v8[vdsat]))
let p_aux_in_p_margin_mv = 1000*(abs(@m.xdut.xp_aux_in_p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xp_aux_in_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let p_aux_top_p_margin_mv = 1000*(abs(@m.xdut.xp_aux_top_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xp_aux_top_p.msky130_fd_pr__pfet_01v8[vdsat]))
let p_aux_pcas_p_margin_mv = 1000*(abs(@m.xdut.xp_aux_pcas_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xp_aux_pcas_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let p_aux_ncas_p_margin_mv = 1000*(abs(@m.xdut.xp_aux_ncas_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xp_aux_ncas_p.msky130_fd_pr__nfet_01v8[vdsat]))
let p_aux_sink_p_margin_mv = 1000*(abs(@m.xdut.xp_aux_sink_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xp_aux_sink_p.msky130_fd_pr__nfet_01v8[vdsat]))
let p_aux_in_n_margin_mv = 1000*(abs(@m.xdut.xp_aux_in_n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xp_aux_in_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let p_aux_top_n_margin_mv = 1000*(abs(@m.xdut.xp_aux_top_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xp_aux_top_n.msky130_fd_pr__pfet_01v8[vdsat]))
let p_aux_pcas_n_margin_mv = 1000*(abs(@m.xdut.xp_aux_pcas_n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xp_aux_pcas_n.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let p_aux_ncas_n_margin_mv = 1000*(abs(@m.xdut.xp_aux_ncas_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xp_aux_ncas_n.msky130_fd_pr__nfet_01v8[vdsat]))
let p_aux_sink_n_margin_mv = 1000*(abs(@m.xdut.xp_aux_sink_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xp_aux_sink_n.msky130_fd_pr__nfet_01v8[vdsat]))
let p_aux_cm_tail_margin_mv = 1000*(abs(@m.xdut.xp_aux_cm_tail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xp_aux_cm_tail.msky130_fd_pr__pfet_01v8[vdsat]))
let p_aux_cm_sense_p_margin_mv = 1000*(abs(@m.xdut.xp_aux_cm_sense_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xp_aux_cm_sense_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let p_aux_cm_sense_n_margin_mv = 1000*(abs(@m.xdut.xp_aux_cm_sense_n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xp_aux_cm_sense_n.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let p_aux_cm_ref_margin_mv = 1000*(abs(@m.xdut.xp_aux_cm_ref.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xp_aux_cm_ref.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let p_aux_cm_diode_margin_mv = 1000*(abs(@m.xdut.xp_aux_cm_diode.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xp_aux_cm_diode.msky130_fd_pr__nfet_01v8[vdsat]))
let p_aux_cm_dump_diode_margin_mv = 1000*(abs(@m.xdut.xp_aux_cm_dump_diode.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xp_aux_cm_dump_diode.msky130_fd_pr__nfet_01v8[vdsat]))
let m_cmref_tail_margin_mv = 1000*(abs(@m.xdut.xm_cmref_tail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm_cmref_tail.msky130_fd_pr__pfet_01v8[vdsat]))
let m_cmref_top_margin_mv = 1000*(abs(@m.xdut.xm_cmref_top.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm_cmref_top.msky130_fd_pr__pfet_01v8[vdsat]))
let m_cmref_pcas_margin_mv = 1000*(abs(@m.xdut.xm_cmref_pcas.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm_cmref_pcas.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let m_cmref_sink_margin_mv = 1000*(abs(@m.xdut.xm_cmref_sink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm_cmref_sink.msky130_fd_pr__nfet_01v8[vdsat]))
let m_cmref_diode_margin_mv = 1000*(abs(@m.xdut.xm_cmref_diode.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm_cmref_diode.msky130_fd_pr__nfet_01v8[vdsat]))
let worst_margin_mv = m_tail_margin_mv
if m_in_p_margin_mv < worst_margin_mv
  let worst_margin_mv = m_in_p_margin_mv
end
if m_in_n_margin_mv < worst_margin_mv
  let worst_margin_mv = m_in_n_margin_mv
end
if m_long_n_src_margin_mv < worst_margin_mv
  let worst_margin_mv = m_long_n_src_margin_mv
end
if m_long_n_diode_margin_mv < worst_margin_mv
  let worst_margin_mv = m_long_n_diode_margin_mv
end
if m_long_p_src_margin_mv < worst_margin_mv
  let worst_margin_mv = m_long_p_src_margin_mv
end
if m_long_p_diode_margin_mv < worst_margin_mv
  let worst_margin_mv = m_long_p_diode_margin_mv
end
if m_sink_p_margin_mv < worst_margin_mv
  let worst_margin_mv = m_sink_p_margin_mv
end
if m_sink_cm_p_margin_mv < worst_margin_mv
  let worst_margin_mv = m_sink_cm_p_margin_mv
end
if m_ncas_p_margin_mv < worst_margin_mv
  let worst_margin_mv = m_ncas_p_margin_mv
end
if m_pcas_p_margin_mv < worst_margin_mv
  let worst_margin_mv = m_pcas_p_margin_mv
end
if m_top_p_margin_mv < worst_margin_mv
  let worst_margin_mv = m_top_p_margin_mv
end
if m_sink_n_margin_mv < worst_margin_mv
  let worst_margin_mv = m_sink_n_margin_mv
end
if m_sink_cm_n_margin_mv < worst_margin_mv
  let worst_margin_mv = m_sink_cm_n_margin_mv
end
if m_ncas_n_margin_mv < worst_margin_mv
  let worst_margin_mv = m_ncas_n_margin_mv
end
if m_pcas_n_margin_mv < worst_margin_mv
  let worst_margin_mv = m_pcas_n_margin_mv
end
if m_top_n_margin_mv < worst_margin_mv
  let worst_margin_mv = m_top_n_margin_mv
end
if n_aux_tail_margin_mv < worst_margin_mv
  let worst_margin_mv = n_aux_tail_margin_mv
end
if n_aux_in_p_margin_mv < worst_margin_mv
  let worst_margin_mv = n_aux_in_p_margin_mv
end
if n_aux_sink_p_margin_mv < worst_margin_mv
  let worst_margin_mv = n_aux_sink_p_margin_mv
end
if n_aux_ncas_p_margin_mv < worst_margin_mv
  let worst_margin_mv = n_aux_ncas_p_margin_mv
end
if n_aux_pcas_p_margin_mv < worst_margin_mv
  let worst_margin_mv = n_aux_pcas_p_margin_mv
end
if n_aux_top_p_margin_mv < worst_margin_mv
  let worst_margin_mv = n_aux_top_p_margin_mv
end
if n_aux_in_n_margin_mv < worst_margin_mv
  let worst_margin_mv = n_aux_in_n_margin_mv
end
if n_aux_sink_n_margin_mv < worst_margin_mv
  let worst_margin_mv = n_aux_sink_n_margin_mv
end
if n_aux_ncas_n_margin_mv < worst_margin_mv
  let worst_margin_mv = n_aux_ncas_n_margin_mv
end
if n_aux_pcas_n_margin_mv < worst_margin_mv
  let worst_margin_mv = n_aux_pcas_n_margin_mv
end
if n_aux_top_n_margin_mv < worst_margin_mv
  let worst_margin_mv = n_aux_top_n_margin_mv
end
if n_aux_cm_tail_margin_mv < worst_margin_mv
  let worst_margin_mv = n_aux_cm_tail_margin_mv
end
if n_aux_cm_sense_p_margin_mv < worst_margin_mv
  let worst_margin_mv = n_aux_cm_sense_p_margin_mv
end
if n_aux_cm_sense_n_margin_mv < worst_margin_mv
  let worst_margin_mv = n_aux_cm_sense_n_margin_mv
end
if n_aux_cm_ref_margin_mv < worst_margin_mv
  let worst_margin_mv = n_aux_cm_ref_margin_mv
end
if n_aux_cm_diode_margin_mv < worst_margin_mv
  let worst_margin_mv = n_aux_cm_diode_margin_mv
end
if n_aux_cm_dump_diode_margin_mv < worst_margin_mv
  let worst_margin_mv = n_aux_cm_dump_diode_margin_mv
end
if p_aux_tail_margin_mv < worst_margin_mv
  let worst_margin_mv = p_aux_tail_margin_mv
end
if p_aux_in_p_margin_mv < worst_margin_mv
  let worst_margin_mv = p_aux_in_p_margin_mv
end
if p_aux_top_p_margin_mv < worst_margin_mv
  let worst_margin_mv = p_aux_top_p_margin_mv
end
if p_aux_pcas_p_margin_mv < worst_margin_mv
  let worst_margin_mv = p_aux_pcas_p_margin_mv
end
if p_aux_ncas_p_margin_mv < worst_margin_mv
  let worst_margin_mv = p_aux_ncas_p_margin_mv
end
if p_aux_sink_p_margin_mv < worst_margin_mv
  let worst_margin_mv = p_aux_sink_p_margin_mv
end
if p_aux_in_n_margin_mv < worst_margin_mv
  let worst_margin_mv = p_aux_in_n_margin_mv
end
if p_aux_top_n_margin_mv < worst_margin_mv
  let worst_margin_mv = p_aux_top_n_margin_mv
end
if p_aux_pcas_n_margin_mv < worst_margin_mv
  let worst_margin_mv = p_aux_pcas_n_margin_mv
end
if p_aux_ncas_n_margin_mv < worst_margin_mv
  let worst_margin_mv = p_aux_ncas_n_margin_mv
end
if p_aux_sink_n_margin_mv < worst_margin_mv
  let worst_margin_mv = p_aux_sink_n_margin_mv
end
if p_aux_cm_tail_margin_mv < worst_margin_mv
  let worst_margin_mv = p_aux_cm_tail_margin_mv
end
if p_aux_cm_sense_p_margin_mv < worst_margin_mv
  let worst_margin_mv = p_aux_cm_sense_p_margin_mv
end
if p_aux_cm_sense_n_margin_mv < worst_margin_mv
  let worst_margin_mv = p_aux_cm_sense_n_margin_mv
end
if p_aux_cm_ref_margin_mv < worst_margin_mv
  let worst_margin_mv = p_aux_cm_ref_margin_mv
end
if p_aux_cm_diode_margin_mv < worst_margin_mv
  let worst_margin_mv = p_aux_cm_diode_margin_mv
end
if p_aux_cm_dump_diode_margin_mv < worst_margin_mv
  let worst_margin_mv = p_aux_cm_dump_diode_margin_mv
end
if m_cmref_tail_margin_mv < worst_margin_mv
  let worst_margin_mv = m_cmref_tail_margin_mv
end
if m_cmref_top_margin_mv < worst_margin_mv
  let worst_margin_mv = m_cmref_top_margin_mv
end
if m_cmref_pcas_margin_mv < worst_margin_mv
  let worst_margin_mv = m_cmref_pcas_margin_mv
end
if m_cmref_sink_margin_mv < worst_margin_mv
  let worst_margin_mv = m_cmref_sink_margin_mv
end
if m_cmref_diode_margin_mv < worst_margin_mv
  let worst_margin_mv = m_cmref_diode_margin_mv
end
print m_tail_margin_mv m_in_p_margin_mv m_in_n_margin_mv m_long_n_src_margin_mv m_long_n_diode_margin_mv m_long_p_src_margin_mv m_long_p_diode_margin_mv m_sink_p_margin_mv
print m_sink_cm_p_margin_mv m_ncas_p_margin_mv m_pcas_p_margin_mv m_top_p_margin_mv m_sink_n_margin_mv m_sink_cm_n_margin_mv m_ncas_n_margin_mv m_pcas_n_margin_mv
print m_top_n_margin_mv n_aux_tail_margin_mv n_aux_in_p_margin_mv n_aux_sink_p_margin_mv n_aux_ncas_p_margin_mv n_aux_pcas_p_margin_mv n_aux_top_p_margin_mv n_aux_in_n_margin_mv
print n_aux_sink_n_margin_mv n_aux_ncas_n_margin_mv n_aux_pcas_n_margin_mv n_aux_top_n_margin_mv n_aux_cm_tail_margin_mv n_aux_cm_sense_p_margin_mv n_aux_cm_sense_n_margin_mv n_aux_cm_ref_margin_mv
print n_aux_cm_diode_margin_mv n_aux_cm_dump_diode_margin_mv p_aux_tail_margin_mv p_aux_in_p_margin_mv p_aux_top_p_margin_mv p_aux_pcas_p_margin_mv p_aux_ncas_p_margin_mv p_aux_sink_p_margin_mv
print p_aux_in_n_margin_mv p_aux_top_n_margin_mv p_aux_pcas_n_margin_mv p_aux_ncas_n_margin_mv p_aux_sink_n_margin_mv p_aux_cm_tail_margin_mv p_aux_cm_sense_p_margin_mv p_aux_cm_sense_n_margin_mv
print p_aux_cm_ref_margin_mv p_aux_cm_diode_margin_mv p_aux_cm_dump_diode_margin_mv m_cmref_tail_margin_mv m_cmref_top_margin_mv m_cmref_pcas_margin_mv m_cmref_sink_margin_mv m_cmref_diode_margin_mv
print worst_margin_mv
.endc
.end
