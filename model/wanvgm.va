// Wanvgm behavioural model
`include "constants.vams"
`include "disciplines.vams"

module wanvgm_va(vdd, vss, rfp, rfn, lop, lon, ifp, ifn, ctl, hi, iref);
    inout vdd, vss, rfp, rfn, lop, lon, ifp, ifn, ctl, hi, iref;
    electrical vdd, vss, rfp, rfn, lop, lon, ifp, ifn, ctl, hi, iref;
    electrical rfx, rfv, lof, ifm;

    // control range
    parameter real vctl_min = 0.02;
    parameter real vctl_max = 0.32;

    // triode input device and cascode
    parameter real beta = 0.17 from (0:inf);
    parameter real vov = 0.30 from (0:inf);
    parameter real nut = 0.025 from (0:inf);
    parameter real kin = 0.88 from (0:inf);
    parameter real vsd0 = 0.0;
    parameter real vsd1 = 0.6;
    parameter real vsd2 = 0.0;
    parameter real vsd_clamp = 1.0 from (0:inf);
    parameter real vsd_knee = 0.01 from (0:inf);
    parameter real vsd_floor = 0.004 from (0:inf);

    // RF response, second order, at the two V_CTL extremes
    parameter real f0_min = 4e9 from (0:inf);
    parameter real f0_max = 4e9 from (0:inf);
    parameter real q_min = 0.7 from (0:inf);
    parameter real q_max = 0.7 from (0:inf);

    // folding and commutation: share of OTA current at the IF, LO low-pass and switching window
    parameter real kfold_min = 0.8 from (0:inf);
    parameter real kfold_max = 0.8 from (0:inf);
    parameter real tau_lo = 20e-12 from [0:inf);
    parameter real vsw = 0.05 from (0:inf);

    // folding-node capacitance that each LO transition recharges from the IF
    parameter real cfold_min = 40e-15 from [0:inf);
    parameter real cfold_max = 40e-15 from [0:inf);

    // IF load, differential: DC resistance, capacitance in each mode, low-mode branch
    parameter real rif = 1800 from (0:inf);
    parameter real cif_hi = 1e-12 from [0:inf);
    parameter real cif_lo = 1e-12 from [0:inf);
    parameter real rlo = 900 from (0:inf);
    parameter real clo = 10e-12 from (0:inf);
    parameter real vcm_drop = 0.65;

    // input cubic: the cascode's expanding share scaled by kcas, and the triode edge's compressing
    // intercept per volt of margin (peak differential pin voltage per tone)
    parameter real kcas = 0 from [0:inf);
    parameter real aedge = 1e6 from (0:inf);

    // cubic conductance of the IF load in high mode, and what the low-mode branches add to it, with
    // the IF offset behind the IF load
    parameter real gif3 = 0;
    parameter real glo3 = 0;
    parameter real vos = 0.0;

    // pins
    parameter real cin = 0.7e-12 from [0:inf);
    parameter real clo_in = 0.3e-12 from [0:inf);
    parameter real idd = 24.9e-3 from [0:inf);
    parameter real rctl = 2e6 from (0:inf);
    parameter real rref = 12e3 from (0:inf);

    analog function real soft_min;
        input a, b, width;
        real a, b, width;
        begin
            soft_min = min(a, b) - width * ln(1 + exp(-abs(a - b) / width));
        end
    endfunction

    real vctl, rise, vctl_clamp, vctl_knee, held, held_top, t, cfold, follow, vsd, cubic, gm1, idev, gm3, gamma, gm, w0, q, kfold, vin, vc, sw, hmode, glo, iif, span, drain, denominator, share, ratio, margin, vif;

    analog begin
        // control, and the V_CTL at which the law meets the clamp
        vctl = V(vdd, ctl);
        hmode = 0.5 * (1 + tanh((V(hi, vss) - 0.5 * V(vdd, vss)) / 0.05));
        rise = vsd1 * vsd1 + 4 * vsd2 * (vsd_clamp - vsd0);
        if (rise > 0 && vsd1 + sqrt(max(rise, 0)) > 0) begin
            vctl_clamp = 2 * (vsd_clamp - vsd0) / (vsd1 + sqrt(rise));
            vctl_knee = vsd_knee / sqrt(rise);
        end else begin
            vctl_clamp = 10;
            vctl_knee = vsd_knee;
        end

        // The pairs are interpolated in V_CTL only up to the clamp, so that they hold still where V_SD
        // does. Without a clamp in the range this is plain V_CTL.
        held = soft_min(vctl, vctl_clamp, vctl_knee);
        held_top = soft_min(vctl_max, vctl_clamp, vctl_knee);
        t = (held - vctl_min) / max(held_top - vctl_min, 1e-3);

        // V_SD follows V_CTL up to the clamp, through a smooth minimum
        follow = vsd0 + vsd1 * vctl + vsd2 * vctl * vctl;
        vsd = soft_min(follow, vsd_clamp, vsd_knee);
        vsd = vsd_floor * ln(1 + exp(vsd / vsd_floor));

        // transconductance per side, gm1 = beta V_SD reduced by gamma and the input coupling
        gm1 = beta * vsd;
        idev = beta * max(vov - vsd / 2, 0) * vsd;
        gm3 = idev / nut;
        gamma = gm3 / (gm3 + beta * max(vov - vsd, 0));
        gm = kin * gm1 * gamma / 2;

        // RF path, second order from the pins to the folding current
        w0 = `M_TWO_PI * (f0_min + (f0_max - f0_min) * t);
        q = q_min + (q_max - q_min) * t;
        kfold = kfold_min + (kfold_max - kfold_min) * t;
        // Input cubic term, 1 / aip3^2 with a sign, positive where it compresses. The cascode's share is
        // a3 / a1 of a square-law triode device whose V_SD the cascode's n U_T log moves, and it expands.
        // The triode edge's share compresses and falls as the margin to saturation opens.
        span = 2 * vov - vsd;
        drain = 2 * nut * nut + 2 * nut * vsd + vsd * vsd;
        denominator = 2 * nut * (vov - vsd) + vsd * span;
        share = 12 * vov * pow(nut, 4) + 24 * vov * pow(nut, 3) * vsd + 30 * vov * nut * nut * vsd * vsd
                + 16 * vov * nut * pow(vsd, 3) + 4 * vov * pow(vsd, 4) - 6 * pow(nut, 3) * vsd * vsd
                - 12 * nut * nut * pow(vsd, 3) - 7 * nut * pow(vsd, 4) - 2 * pow(vsd, 5);
        ratio = 2 * (vsd * vsd * denominator * denominator - 3 * vsd * span * drain * denominator + span * share)
                / (3 * pow(denominator, 4));
        margin = 0.01 * ln(1 + exp((vov - vsd) / 0.01));
        cubic = -kcas * 3 * kin * kin * sqrt(ratio * ratio + 1e-6) / 16 + 1 / (aedge * aedge * margin * margin);
        vin = V(rfp, rfn);
        vc = vin - 4 * cubic / 3 * vin * vin * vin;
        I(rfx) <+ ddt(V(rfx)) / w0 - V(rfv);
        I(rfv) <+ ddt(V(rfv)) / w0 + V(rfx) + V(rfv) / q - vc;

        // LO, low-passed and commutated by tanh
        I(lof) <+ V(lof) - V(lop, lon) + ddt(tau_lo * V(lof));
        sw = tanh(V(lof) / vsw);
        iif = gm * kfold * V(rfx) * sw;

        // IF load, the low-mode branch is AC-coupled so the DC load and offset stay put
        glo = (1 - hmode) / rlo + 1e-9;
        I(ifp, vdd) <+ (V(ifp, vdd) + vcm_drop) * 2 / rif;
        I(ifn, vdd) <+ (V(ifn, vdd) + vcm_drop) * 2 / rif;
        I(ifp, ifn) <+ ddt((hmode * cif_hi + (1 - hmode) * cif_lo) * V(ifp, ifn));
        I(ifp, ifm) <+ glo * V(ifp, ifm);
        I(ifm, ifn) <+ ddt(clo * V(ifm, ifn));
        I(ifp, ifn) <+ -iif - vos / rif;

        // cubic conductance of the IF load, larger in low mode where the switched branches carry IF current
        vif = V(ifp, ifn);
        I(ifp, ifn) <+ (gif3 + (1 - hmode) * glo3) * vif * vif * vif;

        // switched-capacitor conductance of the commutated folding nodes, 4 f_LO cfold on average
        cfold = cfold_min + (cfold_max - cfold_min) * t;
        I(ifp, ifn) <+ cfold * abs(ddt(sw)) * V(ifp, ifn);

        // pins
        I(rfp, vss) <+ ddt(cin * V(rfp, vss)) + 1e-6 * V(rfp, vss);
        I(rfn, vss) <+ ddt(cin * V(rfn, vss)) + 1e-6 * V(rfn, vss);
        I(lop, vss) <+ ddt(clo_in * V(lop, vss)) + 1e-6 * V(lop, vss);
        I(lon, vss) <+ ddt(clo_in * V(lon, vss)) + 1e-6 * V(lon, vss);
        I(hi, vss) <+ 1e-9 * V(hi, vss);
        I(vdd, ctl) <+ V(vdd, ctl) / rctl;
        I(iref, vss) <+ V(iref, vss) / rref;
        I(vdd, vss) <+ idd * tanh(V(vdd, vss) / 0.1);
    end
endmodule
