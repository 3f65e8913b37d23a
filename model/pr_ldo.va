// ----------------------------------------------------------------------------
// pr_ldo.va  Behavioural model of the regulator, pins of ip/pr_ldo.sp
// ----------------------------------------------------------------------------
// The nodes are those of the transistor netlist: VDDEA, VFB, VSET, VC, VB,
// RZ, VG, XD (XG joined), SLICE, the CTEU's GE, GB, ES and EN, and VBN for
// the M7 mirror. Each device group is one large-signal equation, a smooth
// EKV form in saturation and triode:
//
//   I = IS [F(xf) - F(xr)] (1 + LAM |Vds|) / (1 + TH 2 N Ut sp(xf/2))
//   xf = (Vgs - VT + SIG Vds) / (N Ut),  xr = xf - Vds/Ut,  F(x) = sp(x/2)^2
//
// with sp the softplus ln(1 + e^x). Fixed bias currents carry a soft knee
// tanh(V/VK) at their drain. Capacitors are linear except the gates of the
// pass, the amplifier's loads and M8, whose channel part follows the
// device's inversion, C = C0 + CI / (1 + exp(-xf/2)); for the loads and M8
// xf has a threshold of its own, fitted to the capacitance.
//
// The CTEU's ME has its body at VDDEA and RS in its source: its Vgs is
// taken from ES, its VT raised by BO_E per volt that ES sits below VDDEA,
// and RS is a resistor to the node ES, so ME's current I solves
// I = f(VDDEA - I RS - V(GE), V(ES) - V(EN)); its drain EN is the MEN
// diode, close enough to ES in a surge that ME leaves saturation.
//
// Every value comes from model/fit.py, which fits it from block simulations
// at one corner; the defaults below are placeholders of the right order
// only. The CTEU's devices are fitted on their own terminals, EN read
// inside the core. MEN and MES are short units (1/0.5), whose mobility
// loss TH_EN shapes EN above a few uA; MB4B is two units like MB4A's, on
// MB4A's knee and length modulation, its current I_EBN given at GB, where
// MEBN's drain sits.
// The two output shunts are written as their circuits work. The ceiling
// shunt's detector MDT conducts as M8's Vsd falls below V_CE (its gate VR
// sits a diode's drop below VSNS) and charges NSH, the shunt's slow node,
// against a fixed sink and a droop diode; MSH sinks from VOUT on NSH. The
// release shunt compares MR2, a replica of M8 on VSET, with MNS, K_NS of
// the level diode MNA on the hold RLF (RR CR from MR1's level); the excess
// charges RLK into the diode MKD, and three mirrors (MNG, MPD-MPM, MK-MSH)
// copy it into the shunt at VOUT, RLP and RLM each a diode node with its
// capacitance. MPZ lifts the hold while RLZ (RY CY) trails the supply,
// and MLH, on MPD's gate RLP, while the shunt fires.
// Design notes, section "Loop compensation and the stability break", name
// the loops; the device names are those of ip/*.sp.

`include "constants.vams"
`include "disciplines.vams"

module pr_ldo(VIN, VOUT, VSNS, VSS, VREF, IBIAS);
    inout VIN, VOUT, VSNS, VSS, VREF, IBIAS;
    electrical VIN, VOUT, VSNS, VSS, VREF, IBIAS;
    electrical VDDEA, VFB, VSET, VC, VBN, VB, RZ, VG, XD, SLICE;
    electrical GE, GB, ES, EN;
    electrical NSH, RLA, RLF, RLG, RLZ, RLK, RLP, RLM;

    // pass array, pr_pass: XMP drives VOUT, XMS1 the follower's mirror
    // (SLICE), XMS2 pulls up VG
    parameter real is_mp   = 0.1      from (0:inf);   // A, specific current
    parameter real vt_mp   = 1.0;                     // V, threshold
    parameter real n_mp    = 2.5      from (0:inf);   // -, slope factor
    parameter real lam_mp  = 1.0      from [0:inf);   // 1/V, length modulation
    parameter real sig_mp  = 0.05;                    // -, VT lowered by Vds
    parameter real th_mp   = 0.0      from [0:inf);   // 1/V, mobility loss
    parameter real m_ms1   = 6e-3     from [0:inf);   // -, XMS1 over XMP
    parameter real m_ms2   = 6e-3     from [0:inf);   // -, XMS2 over XMP
    parameter real cgs_mp  = 2e-12    from [0:inf);   // F, VG to VIN, pass off
    parameter real cgsi_mp = 0.5e-12  from [0:inf);   // F, VG to VIN, channel
    parameter real cgd_mp  = 0.4e-12  from [0:inf);   // F, VG to VOUT, off
    parameter real cgdi_mp = 0.5e-12  from [0:inf);   // F, VG to VOUT, channel
    parameter real c_vout  = 0.2e-12  from [0:inf);   // F, VOUT wire, drains
    parameter real cout    = 100e-12  from [0:inf);   // F, COUT

    // divider pr_fb: XRU1-10 from VSNS to VFB, XRL1-10 from VFB to ground;
    // its units' capacitance to the substrate, seen from VFB with VSNS held,
    // and the wire cw_vfb, as one capacitor at VFB; the lead CFF of pr_reg
    parameter real r_ru    = 500e3    from (0:inf);   // Ohm, XRU1-10
    parameter real r_rl    = 500e3    from (0:inf);   // Ohm, XRL1-10
    parameter real c_fb    = 30e-15   from [0:inf);   // F, VFB to ground
    parameter real cff     = 0.13e-12 from [0:inf);   // F, CFF, VSNS to VFB

    // filter pr_filt
    parameter real rf      = 10e3     from (0:inf);   // Ohm, RF
    parameter real cf      = 50e-12   from [0:inf);   // F, CF

    // error amplifier pr_ea: pair M1 (VFB, drain VSET) and M2 (VREF, VC),
    // diode loads M5, M6 and the cross-coupled pair M3, M4 at BETA_X; the
    // bleeds MK1-MK2 at VSET and MK3-MK4 at VC, each a fixed sink on NB
    parameter real i_tail  = 3e-6     from (0:inf);   // A, tail
    parameter real n_in    = 1.4      from (0:inf);   // -, pair slope factor
    parameter real vos     = 0.0;                     // V, pair offset
    parameter real is_ld   = 1e-6     from (0:inf);   // A, load M5
    parameter real vt_ld   = 0.4;                     // V
    parameter real n_ld    = 1.4      from (0:inf);   // -
    parameter real lam_ld  = 0.05     from [0:inf);   // 1/V
    parameter real beta_x  = 0.75     from [0:inf);   // -, M3 over M5
    parameter real i_bl    = 50e-9    from [0:inf);   // A, each bleed
    parameter real vk_bl   = 0.08     from (0:inf);   // V, its knee
    parameter real c_vfb   = 20e-15   from [0:inf);   // F, VFB to ground, core
    parameter real c_vset  = 0.1e-12  from [0:inf);   // F, VSET to ground
    parameter real c_vc    = 0.1e-12  from [0:inf);   // F, VC to ground
    parameter real c_ea    = 0.1e-12  from [0:inf);   // F, VSET, VC to VDDEA
    parameter real c_eai   = 0.05e-12 from [0:inf);   // F, the same, channel
    parameter real vt_eai  = 0.6;                     // V, the channel's onset
    parameter real c_x     = 0.02e-12 from [0:inf);   // F, VSET to VC
    parameter real c_vddea = 0.05e-12 from [0:inf);   // F, VDDEA to ground
    parameter real cc      = 2e-12    from [0:inf);   // F, CC, VSNS to VC

    // FVF stage pr_fvf: M8 from VSNS to VB, gate VSET
    parameter real is_m8   = 10e-6    from (0:inf);   // A
    parameter real vt_m8   = 0.4;                     // V
    parameter real n_m8    = 1.4      from (0:inf);   // -
    parameter real lam_m8  = 0.05     from [0:inf);   // 1/V
    parameter real c_m8    = 0.02e-12 from [0:inf);   // F, VSET to VSNS, off
    parameter real c_m8i   = 0.02e-12 from [0:inf);   // F, the same, channel
    parameter real vt_m8i  = 0.6;                     // V, the channel's onset
    parameter real c_vsns  = 0.01e-12 from [0:inf);   // F, VSNS to ground
    // M7 copies the load at K_M7 into VBN (MB5); MB4A sinks K_MB4A of it
    parameter real k_m7    = 0.25     from [0:inf);   // -, M7 over M5
    parameter real k_mb4a  = 2.0      from [0:inf);   // -, MB4A over MB5
    parameter real q_mb5   = 1e-14    from (0:inf);   // A s, MB5's C n Ut
    parameter real vk_b    = 0.05     from (0:inf);   // V, MB4A's knee
    parameter real lam_b   = 0.02     from [0:inf);   // 1/V, MB4A
    parameter real c_vb    = 0.05e-12 from [0:inf);   // F, VB to ground
    parameter real rz      = 5e3      from (0:inf);   // Ohm, RZ
    parameter real cz      = 35e-12   from [0:inf);   // F, CZ, to VIN

    // CTEU pr_fvf: MEB a diode from VDDEA at GB, fed by MEBN; ME from ES
    // to EN, gate GE, body VDDEA; MEN a diode at EN, MES copies K_ES of it
    // into VB.  pr_reg: CE from VSNS to GE, RE from GB to GE, RS from
    // VDDEA to ES
    parameter real is_eb   = 1e-6     from (0:inf);   // A, MEB
    parameter real vt_eb   = 0.4;                     // V
    parameter real n_eb    = 1.4      from (0:inf);   // -
    parameter real i_ebn   = 1e-6     from [0:inf);   // A, MEBN's sink
    parameter real is_e    = 1e-6     from (0:inf);   // A, ME
    parameter real vt_e    = 0.4;                     // V, source at VDDEA
    parameter real n_e     = 1.4      from (0:inf);   // -
    parameter real bo_e    = 0.1      from [0:inf);   // -, VT per V of VSB
    parameter real is_en   = 1e-6     from (0:inf);   // A, MEN
    parameter real vt_en   = 0.5;                     // V
    parameter real n_en    = 1.4      from (0:inf);   // -
    parameter real lam_en  = 0.05     from [0:inf);   // 1/V
    parameter real th_en   = 0.0      from [0:inf);   // 1/V, mobility loss
    parameter real k_es    = 8.0      from [0:inf);   // -, MES over MEN
    parameter real c_ge    = 0.1e-12  from [0:inf);   // F, GE to ground
    parameter real c_gees  = 0.01e-12 from [0:inf);   // F, GE to ES
    parameter real c_gb    = 0.1e-12  from [0:inf);   // F, GB to ground
    parameter real c_es    = 0.01e-12 from [0:inf);   // F, ES to ground
    parameter real c_en    = 0.05e-12 from [0:inf);   // F, EN to ground
    parameter real ce      = 1e-12    from [0:inf);   // F, CE
    parameter real re      = 500e3    from (0:inf);   // Ohm, RE
    parameter real rs      = 2.5e3    from (0:inf);   // Ohm, RS

    // ceiling shunt pr_ceiling: VR, eight of M8's fingers in series as a
    // diode from VSNS on MRB's I_R; MDT from VB into NSH, gate VR, taken
    // against M8's Vsd; NSH's fixed sink MCS (forty units in series), the
    // droop diode MF (24 in series) and MSH from VOUT; CSH in pr_reg
    parameter real i_r     = 0.5e-6   from [0:inf);   // A, VR's diode, VSNS
    parameter real v_ce    = 0.25;                    // V, M8's Vsd, MDT at VT
    parameter real is_dt   = 1e-6     from (0:inf);   // A, MDT
    parameter real n_dt    = 1.4      from (0:inf);   // -
    parameter real i_cs    = 25e-9    from [0:inf);   // A, MCS
    parameter real vk_cs   = 0.1      from (0:inf);   // V, its knee
    parameter real is_f    = 10e-9    from (0:inf);   // A, MF
    parameter real vt_f    = 0.7;                     // V
    parameter real n_f     = 1.5      from (0:inf);   // -
    parameter real is_sc   = 1e-3     from (0:inf);   // A, MSH
    parameter real vt_sc   = 0.5;                     // V
    parameter real n_sc    = 1.4      from (0:inf);   // -
    parameter real lam_sc  = 0.05     from [0:inf);   // 1/V
    parameter real sig_sc  = 0.05;                    // -, VT lowered by Vds
    parameter real th_sc   = 0.0      from [0:inf);   // 1/V, mobility loss
    parameter real c_nsh   = 0.2e-12  from [0:inf);   // F, NSH, MSH off
    parameter real c_nshi  = 0.5e-12  from [0:inf);   // F, NSH, channel
    parameter real vt_nshi = 0.5;                     // V, the channel's onset
    parameter real c_vsh   = 0.1e-12  from [0:inf);   // F, MSH's drain
    parameter real csh     = 2.5e-12  from [0:inf);   // F, CSH

    // release shunt pr_release: replicas MR1 (gate RLG, into RLA) and MR2
    // (gate VSET, into RLK), each K_R of M8; the level diode MNA at RLA,
    // the held sink MNS at K_NS of it, gate RLF; the excess's diode MKD at
    // RLK, MNG at K_NG of it into the PMOS diode MPD at RLP, MPM at K_PM of
    // MPD into RLM against MKB's sink, the diode MK at RLM and MSH at K_SR
    // of it from VOUT; MPZ from VIN into RLF, gate RLZ; MLH from VIN into
    // RLF, gate RLP.  pr_reg: RR from RLA to RLF, CR at RLF, RG from VSET
    // to RLG, RY from VIN to RLZ, CY
    parameter real k_r     = 0.5      from [0:inf);   // -, MR1, MR2 over M8
    parameter real is_na   = 1e-6     from (0:inf);   // A, MNA
    parameter real vt_na   = 0.6;                     // V
    parameter real n_na    = 1.4      from (0:inf);   // -
    parameter real k_ns    = 1.5      from [0:inf);   // -, MNS over MNA
    parameter real is_kd   = 1e-6     from (0:inf);   // A, MKD
    parameter real vt_kd   = 0.6;                     // V
    parameter real n_kd    = 1.4      from (0:inf);   // -
    parameter real lam_kd  = 0.05     from [0:inf);   // 1/V
    parameter real k_ng    = 4.0      from [0:inf);   // -, MNG over MKD
    parameter real is_pd   = 1e-6     from (0:inf);   // A, MPD
    parameter real vt_pd   = 0.4;                     // V
    parameter real n_pd    = 1.4      from (0:inf);   // -
    parameter real lam_pd  = 0.05     from [0:inf);   // 1/V
    parameter real k_pm    = 4.0      from [0:inf);   // -, MPM over MPD
    parameter real i_kb    = 1e-6     from [0:inf);   // A, MKB
    parameter real vk_kb   = 0.05     from (0:inf);   // V, its knee
    parameter real is_k    = 1e-6     from (0:inf);   // A, MK
    parameter real vt_k    = 0.6;                     // V
    parameter real n_k     = 1.4      from (0:inf);   // -
    parameter real lam_k   = 0.05     from [0:inf);   // 1/V
    parameter real th_k    = 0.0      from [0:inf);   // 1/V, mobility loss
    parameter real k_sr    = 32.0     from [0:inf);   // -, MSH over MK
    parameter real is_pz   = 1e-6     from (0:inf);   // A, MPZ
    parameter real vt_pz   = 0.4;                     // V
    parameter real n_pz    = 1.4      from (0:inf);   // -
    parameter real is_lh   = 30e-9    from (0:inf);   // A, MLH
    parameter real vt_lh   = 0.4;                     // V
    parameter real n_lh    = 1.4      from (0:inf);   // -
    parameter real c_rla   = 0.05e-12 from [0:inf);   // F, RLA to ground
    parameter real c_rlf   = 0.05e-12 from [0:inf);   // F, RLF to ground
    parameter real c_rlg   = 0.01e-12 from [0:inf);   // F, RLG to ground
    parameter real c_rlgs  = 0.01e-12 from [0:inf);   // F, RLG to VSNS
    parameter real c_rlz   = 0.01e-12 from [0:inf);   // F, RLZ to ground
    parameter real c_rlk   = 0.05e-12 from [0:inf);   // F, RLK, shunt on
    parameter real c_rlp   = 0.05e-12 from [0:inf);   // F, RLP, shunt on
    parameter real c_rlm   = 0.5e-12  from [0:inf);   // F, RLM, shunt on
    parameter real c_voc   = 0.1e-12  from [0:inf);   // F, MSH's drain
    parameter real rr      = 1e6      from (0:inf);   // Ohm, RR
    parameter real cr      = 5e-12    from [0:inf);   // F, CR
    parameter real rg      = 500e3    from (0:inf);   // Ohm, RG
    parameter real ry      = 1e6      from (0:inf);   // Ohm, RY
    parameter real cy      = 5e-12    from [0:inf);   // F, CY

    // estimated wire loads of pr_reg, each to ground
    parameter real cw_cc   = 70e-15   from [0:inf);   // F, CC's plate, VSNS
    parameter real cw_vsns = 50e-15   from [0:inf);   // F, sense route
    parameter real cw_vb   = 40e-15   from [0:inf);   // F, VB route
    parameter real cw_xd   = 20e-15   from [0:inf);   // F, XD route
    parameter real cw_vset = 30e-15   from [0:inf);   // F, VSET route
    parameter real cw_rla  = 30e-15   from [0:inf);   // F, RLA route
    parameter real cw_rlf  = 30e-15   from [0:inf);   // F, RLF route
    parameter real cw_rlg  = 30e-15   from [0:inf);   // F, RLG route
    parameter real cw_rlz  = 30e-15   from [0:inf);   // F, RLZ route
    parameter real cw_voc  = 60e-15   from [0:inf);   // F, release drain
    parameter real cw_nsh  = 10e-15   from [0:inf);   // F, NSH route
    parameter real cw_vsh  = 20e-15   from [0:inf);   // F, ceiling drain

    // follower pr_ssf: M10 from VG to XD, gate VB; shunt M11 on VG, gate XD
    parameter real is_m10  = 100e-6   from (0:inf);   // A
    parameter real vt_m10  = 0.4;                     // V
    parameter real n_m10   = 1.4      from (0:inf);   // -
    parameter real lam_m10 = 0.1      from [0:inf);   // 1/V
    parameter real sig_m10 = 0.02;                    // -, VT lowered by Vds
    parameter real is_m11  = 20e-6    from (0:inf);   // A
    parameter real vt_m11  = 0.4;                     // V
    parameter real n_m11   = 1.4      from (0:inf);   // -
    parameter real lam_m11 = 0.1      from [0:inf);   // 1/V
    parameter real i_mb3   = 5e-6     from [0:inf);   // A, pull-up MB3 into VG
    parameter real vk_3    = 0.05     from (0:inf);   // V, its knee
    parameter real i_mbx   = 2e-6     from [0:inf);   // A, fixed sink MBX
    parameter real vk_x    = 0.05     from (0:inf);   // V, its knee
    // MSD takes the slice current at SLICE; MBXF copies K_BXF of it into XD
    parameter real is_sd   = 10e-6    from (0:inf);   // A
    parameter real vt_sd   = 0.6;                     // V
    parameter real n_sd    = 1.4      from (0:inf);   // -
    parameter real k_bxf   = 0.25     from [0:inf);   // -, MBXF over MSD
    parameter real c_vg    = 0.1e-12  from [0:inf);   // F, VG to ground, core
    parameter real c_m10   = 0.1e-12  from [0:inf);   // F, VB to VG
    parameter real c_vgxd  = 0.04e-12 from [0:inf);   // F, VG to XD
    parameter real c_xd    = 0.06e-12 from [0:inf);   // F, XD to ground, core
    parameter real cx      = 20e-12   from [0:inf);   // F, CX
    parameter real c_slice = 0.03e-12 from [0:inf);   // F, SLICE to ground

    // bias pr_bias: input diode XMN0 at IBIAS; every bias current above
    // scales with the diode's current over I_BIAS0, and the legs draw
    // I_VIN from VIN through PMOS units like MB3
    parameter real is_bi   = 1e-6     from (0:inf);   // A, input diode
    parameter real vt_bi   = 0.5;                     // V
    parameter real n_bi    = 1.4      from (0:inf);   // -
    parameter real i_bias0 = 1e-6     from (0:inf);   // A, IBIAS at the fit
    parameter real i_vin   = 3e-6     from [0:inf);   // A, VIN to ground, bias

    real ut, bias, i1, i7, imb5, qg, cgd, xmp, ie;

    // softplus ln(1 + e^x), free of overflow
    analog function real sp;
        input x;
        real x;
        sp = max(x, 0.0) + ln(1.0 + exp(-abs(x)));
    endfunction

    // MOS drain current, EKV form, Vgs and Vds from the source
    analog function real mos;
        input vgs, vds, is, vt, n, lam, sig, th, ut;
        real vgs, vds, is, vt, n, lam, sig, th, ut;
        real xf, xr, ff, fr;
        begin
            xf = (vgs - vt + sig * vds) / (n * ut);
            xr = xf - vds / ut;
            ff = sp(0.5 * xf);
            fr = sp(0.5 * xr);
            mos = is * (ff * ff - fr * fr) * (1.0 + lam * abs(vds))
                  / (1.0 + th * 2.0 * n * ut * ff);
        end
    endfunction

    // charge of a gate's channel part per farad: its derivative in vgs,
    // 1 / (1 + exp(-xf/2)), follows the inversion of the source end
    analog function real channel;
        input vgs, vt, n, ut;
        real vgs, vt, n, ut;
        channel = 2.0 * n * ut * sp(0.5 * (vgs - vt) / (n * ut));
    endfunction

    // fixed bias current with a soft knee at its drain
    analog function real knee;
        input v, vk;
        real v, vk;
        knee = tanh(v / vk);
    endfunction

    analog begin
        ut = $vt;
        bias = mos(V(IBIAS, VSS), V(IBIAS, VSS), is_bi, vt_bi, n_bi, 0.0,
                   0.0, 0.0, ut) / i_bias0;

        // pass array and slices
        I(VIN, VOUT)  <+ mos(V(VIN, VG), V(VIN, VOUT), is_mp, vt_mp, n_mp,
                             lam_mp, sig_mp, th_mp, ut);
        I(VIN, SLICE) <+ m_ms1 * mos(V(VIN, VG), V(VIN, SLICE), is_mp, vt_mp,
                                     n_mp, lam_mp, sig_mp, th_mp, ut);
        I(VIN, VG)    <+ m_ms2 * mos(V(VIN, VG), V(VIN, VG), is_mp, vt_mp,
                                     n_mp, lam_mp, sig_mp, th_mp, ut);
        // gate: overlap and junction part, plus a channel part that
        // follows the inversion of the forward end
        xmp = (V(VIN, VG) - vt_mp) / (n_mp * ut);
        qg = cgs_mp * V(VIN, VG) + cgsi_mp * 2.0 * n_mp * ut * sp(0.5 * xmp);
        I(VIN, VG) <+ ddt(qg);
        cgd = cgd_mp + cgdi_mp / (1.0 + exp(-0.5 * xmp));
        I(VG, VOUT) <+ ddt(cgd * V(VG, VOUT));
        I(VOUT, VSS) <+ ddt((c_vout + cout) * V(VOUT, VSS));

        // divider, its lead, and the filter
        I(VSNS, VFB)   <+ V(VSNS, VFB) / r_ru;
        I(VFB, VSS)    <+ V(VFB, VSS) / r_rl;
        I(VFB, VSS)    <+ ddt(c_fb * V(VFB, VSS));
        I(VSNS, VFB)   <+ ddt(cff * V(VSNS, VFB));
        I(VSNS, VDDEA) <+ V(VSNS, VDDEA) / rf;
        I(VDDEA, VSS)  <+ ddt((cf + c_vddea) * V(VDDEA, VSS));

        // error amplifier: pair, loads, cross-coupled pair, bleeds
        i1 = bias * i_tail
             / (1.0 + exp(-(V(VFB, VREF) - vos) / (n_in * ut)));
        I(VSET, VSS) <+ i1;
        I(VC, VSS)   <+ bias * i_tail - i1;
        I(VDDEA, VSET) <+ mos(V(VDDEA, VSET), V(VDDEA, VSET), is_ld, vt_ld,
                              n_ld, lam_ld, 0.0, 0.0, ut)
                         + beta_x * mos(V(VDDEA, VC), V(VDDEA, VSET), is_ld,
                                        vt_ld, n_ld, lam_ld, 0.0, 0.0, ut);
        I(VDDEA, VC)   <+ mos(V(VDDEA, VC), V(VDDEA, VC), is_ld, vt_ld,
                              n_ld, lam_ld, 0.0, 0.0, ut)
                         + beta_x * mos(V(VDDEA, VSET), V(VDDEA, VC), is_ld,
                                        vt_ld, n_ld, lam_ld, 0.0, 0.0, ut);
        // the bleeds on NB: a fixed sink at VSET and one at VC
        I(VSET, VSS)   <+ bias * i_bl * knee(V(VSET, VSS), vk_bl);
        I(VC, VSS)     <+ bias * i_bl * knee(V(VC, VSS), vk_bl);
        I(VFB, VSS)    <+ ddt(c_vfb * V(VFB, VSS));
        I(VSET, VSS)   <+ ddt(c_vset * V(VSET, VSS));
        I(VC, VSS)     <+ ddt(c_vc * V(VC, VSS));
        // the loads' gates: M5 and M4 at VSET, M6, M3 and M7 at VC
        I(VDDEA, VSET) <+ ddt(c_ea * V(VDDEA, VSET)
                              + c_eai * channel(V(VDDEA, VSET), vt_eai,
                                                n_ld, ut));
        I(VDDEA, VC)   <+ ddt(c_ea * V(VDDEA, VC)
                              + c_eai * channel(V(VDDEA, VC), vt_eai,
                                                n_ld, ut));
        I(VSET, VC)    <+ ddt(c_x * V(VSET, VC));
        I(VSNS, VC)    <+ ddt(cc * V(VSNS, VC));

        // FVF stage: M8, the M7 mirror, RZ and CZ.
        // VBN holds ln(I(MB5)/1 uA): with MB5 in weak inversion its node
        // obeys C n Ut dln(I)/dt = I(M7) - I(MB5), a lag whose time constant
        // Q_MB5/I falls as the current rises
        I(VSNS, VB)  <+ mos(V(VSNS, VSET), V(VSNS, VB), is_m8, vt_m8, n_m8,
                            lam_m8, 0.0, 0.0, ut);
        I(VSNS, VSET) <+ ddt(c_m8 * V(VSNS, VSET)
                             + c_m8i * channel(V(VSNS, VSET), vt_m8i,
                                               n_m8, ut));
        I(VSNS, VSS) <+ ddt((c_vsns + cw_cc + cw_vsns) * V(VSNS, VSS));
        // M7 is a load unit scaled by K_M7; its drain sits a diode above
        // ground, so its Vds is taken as VDDEA, as the fit takes it
        i7 = k_m7 * mos(V(VDDEA, VC), V(VDDEA, VSS), is_ld, vt_ld, n_ld,
                        lam_ld, 0.0, 0.0, ut);
        I(VDDEA, VSS) <+ i7;
        imb5 = 1e-6 * limexp(V(VBN, VSS));
        I(VBN, VSS) <+ imb5 - i7;
        I(VBN, VSS) <+ ddt(q_mb5 * V(VBN, VSS));
        I(VBN, VSS) <+ 1e-12 * V(VBN, VSS);   // keeps VBN defined, MB5 off
        I(VB, VSS)  <+ k_mb4a * imb5 * knee(V(VB, VSS), vk_b)
                       * (1.0 + lam_b * abs(V(VB, VSS)));
        // MB4B, two units of MEBN's size on NB: VB's sink before VDDEA is
        // up; I_EBN is MEBN's at GB, and both are units like MB4A's
        I(VB, VSS)  <+ 2.0 * bias * i_ebn * knee(V(VB, VSS), vk_b)
                       * (1.0 + lam_b * abs(V(VB, VSS)))
                       / (1.0 + lam_b * abs(V(GB, VSS)));
        I(VB, VSS)  <+ ddt((c_vb + cw_vb) * V(VB, VSS));
        I(VB, RZ)   <+ V(VB, RZ) / rz;
        I(RZ, VIN)  <+ ddt(cz * V(RZ, VIN));

        // CTEU: the MEB diode and MEBN set GB; RE holds GE there and CE
        // couples a dip of VSNS onto it; ME, degenerated by RS, feeds the
        // MEN diode, and MES copies K_ES of it into VB
        I(VDDEA, GB) <+ mos(V(VDDEA, GB), V(VDDEA, GB), is_eb, vt_eb, n_eb,
                            0.0, 0.0, 0.0, ut);
        I(GB, VSS)  <+ bias * i_ebn * knee(V(GB, VSS), vk_b);
        I(GB, GE)   <+ V(GB, GE) / re;
        I(GE, VSNS) <+ ddt(ce * V(GE, VSNS));
        I(VDDEA, ES) <+ V(VDDEA, ES) / rs;
        ie = mos(V(ES, GE) - bo_e * V(VDDEA, ES), V(ES, EN), is_e, vt_e,
                 n_e, 0.0, 0.0, 0.0, ut);
        I(ES, EN)   <+ ie;
        I(EN, VSS)  <+ mos(V(EN, VSS), V(EN, VSS), is_en, vt_en, n_en,
                           lam_en, 0.0, th_en, ut);
        I(VB, VSS)  <+ k_es * mos(V(EN, VSS), V(VB, VSS), is_en, vt_en,
                                  n_en, lam_en, 0.0, th_en, ut);
        I(GE, VSS)  <+ ddt(c_ge * V(GE, VSS));
        I(GE, ES)   <+ ddt(c_gees * V(GE, ES));
        I(GB, VSS)  <+ ddt(c_gb * V(GB, VSS));
        I(ES, VSS)  <+ ddt(c_es * V(ES, VSS));
        I(EN, VSS)  <+ ddt(c_en * V(EN, VSS));

        // follower: M10, M11, pull-up MB3, sinks MBX and MBXF, MSD
        I(VG, XD)    <+ mos(V(VG, VB), V(VG, XD), is_m10, vt_m10, n_m10,
                            lam_m10, sig_m10, 0.0, ut);
        I(VG, VSS)   <+ mos(V(XD, VSS), V(VG, VSS), is_m11, vt_m11, n_m11,
                            lam_m11, 0.0, 0.0, ut);
        I(VIN, VG)   <+ bias * i_mb3 * knee(V(VIN, VG), vk_3);
        I(XD, VSS)   <+ bias * i_mbx * knee(V(XD, VSS), vk_x);
        I(SLICE, VSS) <+ mos(V(SLICE, VSS), V(SLICE, VSS), is_sd, vt_sd,
                             n_sd, 0.0, 0.0, 0.0, ut);
        I(XD, VSS)   <+ k_bxf * mos(V(SLICE, VSS), V(XD, VSS), is_sd, vt_sd,
                                    n_sd, 0.0, 0.0, 0.0, ut);
        I(VG, VSS)   <+ ddt(c_vg * V(VG, VSS));
        I(VB, VG)    <+ ddt(c_m10 * V(VB, VG));
        I(VG, XD)    <+ ddt(c_vgxd * V(VG, XD));
        I(XD, VSS)   <+ ddt((cx + c_xd + cw_xd) * V(XD, VSS));
        I(SLICE, VSS) <+ ddt(c_slice * V(SLICE, VSS));

        // ceiling shunt: VR's diode current from VSNS; MDT conducts as
        // M8's Vsd falls to V_CE; NSH, the slow node, holds MCS, MF and
        // the shunt's gate with CSH
        I(VSNS, VSS) <+ bias * i_r * knee(V(VSNS, VSS), vk_b);
        I(VB, NSH)   <+ mos(V(VB, VSNS) + v_ce, V(VB, NSH), is_dt, 0.0,
                            n_dt, 0.0, 0.0, 0.0, ut);
        I(NSH, VSS)  <+ bias * i_cs * knee(V(NSH, VSS), vk_cs);
        I(NSH, VSS)  <+ mos(V(NSH, VSS), V(NSH, VSS), is_f, vt_f, n_f, 0.0,
                            0.0, 0.0, ut);
        I(VOUT, VSS) <+ mos(V(NSH, VSS), V(VOUT, VSS), is_sc, vt_sc, n_sc,
                            lam_sc, sig_sc, th_sc, ut);
        I(NSH, VSS)  <+ ddt((c_nsh + csh + cw_nsh) * V(NSH, VSS)
                            + c_nshi * channel(V(NSH, VSS), vt_nshi, n_sc,
                                               ut));
        I(VOUT, VSS) <+ ddt((c_vsh + cw_vsh) * V(VOUT, VSS));

        // release shunt: the replicas, the level and its hold
        I(VSNS, RLA) <+ k_r * mos(V(VSNS, RLG), V(VSNS, RLA), is_m8, vt_m8,
                                  n_m8, lam_m8, 0.0, 0.0, ut);
        I(VSNS, RLK) <+ k_r * mos(V(VSNS, VSET), V(VSNS, RLK), is_m8, vt_m8,
                                  n_m8, lam_m8, 0.0, 0.0, ut);
        I(RLA, VSS)  <+ mos(V(RLA, VSS), V(RLA, VSS), is_na, vt_na, n_na,
                            0.0, 0.0, 0.0, ut);
        I(RLA, RLF)  <+ V(RLA, RLF) / rr;
        I(RLF, VSS)  <+ ddt((cr + c_rlf + cw_rlf) * V(RLF, VSS));
        I(RLA, VSS)  <+ ddt((c_rla + cw_rla) * V(RLA, VSS));
        I(VSET, RLG) <+ V(VSET, RLG) / rg;
        I(RLG, VSS)  <+ ddt((c_rlg + cw_rlg) * V(RLG, VSS));
        I(RLG, VSNS) <+ ddt(c_rlgs * V(RLG, VSNS));
        I(VSET, VSS) <+ ddt(cw_vset * V(VSET, VSS));
        // start-up: RLZ trails VIN through RY CY and MPZ lifts the hold
        I(VIN, RLZ)  <+ V(VIN, RLZ) / ry;
        I(RLZ, VSS)  <+ ddt((cy + c_rlz + cw_rlz) * V(RLZ, VSS));
        I(VIN, RLF)  <+ mos(V(VIN, RLZ), V(VIN, RLF), is_pz, vt_pz, n_pz,
                            0.0, 0.0, 0.0, ut);
        // while the shunt fires, MLH on the turn-round mirror's gate lifts
        // the hold
        I(VIN, RLF)  <+ mos(V(VIN, RLP), V(VIN, RLF), is_lh, vt_lh, n_lh,
                            0.0, 0.0, 0.0, ut);
        // the held sink against MR2 at RLK; the excess into MKD, mirrored
        // by MNG into MPD, by MPM into MK against MKB, and by MSH at VOUT
        I(RLK, VSS)  <+ k_ns * mos(V(RLF, VSS), V(RLK, VSS), is_na, vt_na,
                                   n_na, 0.0, 0.0, 0.0, ut);
        I(RLK, VSS)  <+ mos(V(RLK, VSS), V(RLK, VSS), is_kd, vt_kd, n_kd,
                            lam_kd, 0.0, 0.0, ut);
        I(RLP, VSS)  <+ k_ng * mos(V(RLK, VSS), V(RLP, VSS), is_kd, vt_kd,
                                   n_kd, lam_kd, 0.0, 0.0, ut);
        I(VIN, RLP)  <+ mos(V(VIN, RLP), V(VIN, RLP), is_pd, vt_pd, n_pd,
                            lam_pd, 0.0, 0.0, ut);
        I(VIN, RLM)  <+ k_pm * mos(V(VIN, RLP), V(VIN, RLM), is_pd, vt_pd,
                                   n_pd, lam_pd, 0.0, 0.0, ut);
        I(RLM, VSS)  <+ bias * i_kb * knee(V(RLM, VSS), vk_kb);
        I(RLM, VSS)  <+ mos(V(RLM, VSS), V(RLM, VSS), is_k, vt_k, n_k,
                            lam_k, 0.0, th_k, ut);
        I(VOUT, VSS) <+ k_sr * mos(V(RLM, VSS), V(VOUT, VSS), is_k, vt_k,
                                   n_k, lam_k, 0.0, th_k, ut);
        I(RLK, VSS)  <+ ddt(c_rlk * V(RLK, VSS));
        I(RLP, VSS)  <+ ddt(c_rlp * V(RLP, VSS));
        I(RLM, VSS)  <+ ddt(c_rlm * V(RLM, VSS));
        I(VOUT, VSS) <+ ddt((c_voc + cw_voc) * V(VOUT, VSS));

        // bias
        I(IBIAS, VSS) <+ bias * i_bias0;
        I(VIN, VSS)   <+ bias * i_vin * knee(V(VIN, VSS), vk_3);
    end
endmodule
