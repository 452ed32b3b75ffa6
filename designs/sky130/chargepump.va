// Behavioural model of the SKY130 charge pump, with the ports of its subcircuit. Each side's current
// follows the reference, sags with V(OUT) by its output resistance and falls off at the rail, and
// reaches OUT through a slow turn-on: a ramp that starts td after the side's edge and reaches the
// full current tr later. Each rising edge puts on OUT half of what the ramps leave of the lock
// cycle's net charge. Each corner's parameters are written by hoglet.model_card into
// designs/sky130/model/ (doc/views.md).

`include "constants.vams"
`include "disciplines.vams"

module chargepump_va(VDD, VSS, IBIAS, UP, DN, OUT);
    inout VDD, VSS, IBIAS, UP, DN, OUT;
    electrical VDD, VSS, IBIAS, UP, DN, OUT;
    // time since each side's rising edge, 1 V per ns
    electrical tup, tdn;

    // output window and reference
    parameter real vlo = 0.35 from (0:inf);
    parameter real vhi = 1.45 from (vlo:inf);
    parameter real iref = 10e-6 from (0:inf);
    parameter real rbias = 68.7e3 from (0:inf);

    // currents at mid-window, output resistance and compliance at the rails
    parameter real iup = 10e-6 from (0:inf);
    parameter real idn = 10e-6 from (0:inf);
    parameter real rup = 100e6 from (0:inf);
    parameter real rdn = 100e6 from (0:inf);
    parameter real kup = 0.02 from (0:inf);
    parameter real kdn = 0.02 from (0:inf);

    // turn-on: delay at vlo, mid-window and vhi, and rise to the full current
    parameter real tdup_lo = 0 from (-inf:inf);
    parameter real tdup_mid = 0 from (-inf:inf);
    parameter real tdup_hi = 0 from (-inf:inf);
    parameter real trup = 1e-9 from (0:inf);
    parameter real tddn_lo = 0 from (-inf:inf);
    parameter real tddn_mid = 0 from (-inf:inf);
    parameter real tddn_hi = 0 from (-inf:inf);
    parameter real trdn = 1e-9 from (0:inf);

    // net charge of a lock cycle's two edges, less the ramps
    parameter real qlo = 0 from (-inf:inf);
    parameter real qmid = 0 from (-inf:inf);
    parameter real qhi = 0 from (-inf:inf);
    parameter real tq = 1e-9 from (0:inf);

    // supply current and off-state leakage into OUT
    parameter real idd = 20e-6 from [0:inf);
    parameter real ileak_lo = 0 from (-inf:inf);
    parameter real ileak_mid = 0 from (-inf:inf);
    parameter real ileak_hi = 0 from (-inf:inf);

    // input threshold width, time node scale and reset
    parameter real vin = 0.05 from (0:inf);
    parameter real ctime = 1e-15 from (0:inf);
    parameter real treset = 20e-12 from (0:inf);

    real vdd, vout, vmid, half, x, s, scale;
    real upon, dnon, upoff, dnoff, iupdc, idndc;
    real td_up, td_dn, tr_up, tr_dn, tq_ns, stop_up, stop_dn;
    real upramp, dnramp, upedge, dnedge, qedge, ileak;

    // three points on the window, vlo, mid and vhi, joined by a parabola (s from -1 to 1)
    analog function real window;
        input s, ylo, ymid, yhi;
        real s, ylo, ymid, yhi;
        window = ymid + s * (yhi - ylo) / 2 + s * s * (yhi + ylo - 2 * ymid) / 2;
    endfunction

    // max(y, 0) with a rounded corner (width 0.002)
    analog function real softplus;
        input y;
        real y;
        softplus = max(y, 0) + 0.002 * ln(1 + exp(-abs(y) / 0.002));
    endfunction

    // min(y, 1) with a rounded corner
    analog function real upto1;
        input y;
        real y;
        upto1 = 0.5 * (y + 1 - sqrt((y - 1) * (y - 1) + 1e-4));
    endfunction

    analog begin
        vdd = V(VDD, VSS);
        vout = V(OUT, VSS);
        vmid = (vlo + vhi) / 2;
        half = (vhi - vlo) / 2;
        x = vout - vmid;
        s = min(max(x / half, -1), 1);
        scale = V(IBIAS, VSS) / (rbias * iref);
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / rbias;

        // DC currents
        iupdc = (iup - x / rup) * tanh((vdd - vout) / kup);
        idndc = (idn + x / rdn) * tanh(vout / kdn);

        // inputs at half the supply; the time nodes reset only below a quarter of it, so that an
        // edge's charge is not given again while its input falls
        upon = 0.5 * (1 + tanh((V(UP, VSS) - vdd / 2) / vin));
        dnon = 0.5 * (1 + tanh((V(DN, VSS) - vdd / 2) / vin));
        upoff = 0.5 * (1 - tanh((V(UP, VSS) - vdd / 4) / vin));
        dnoff = 0.5 * (1 - tanh((V(DN, VSS) - vdd / 4) / vin));

        // time since each edge: runs at 1 ns per ns while the input is high, held at stop once the
        // turn-on is over so that a side left on reaches DC, and reset while the input is low
        td_up = 1e9 * window(s, tdup_lo, tdup_mid, tdup_hi);
        td_dn = 1e9 * window(s, tddn_lo, tddn_mid, tddn_hi);
        tr_up = 1e9 * trup;
        tr_dn = 1e9 * trdn;
        tq_ns = 1e9 * tq;
        stop_up = max(max(max(tdup_lo, tdup_mid), tdup_hi) * 1e9 + tr_up, tq_ns) + 2;
        stop_dn = max(max(max(tddn_lo, tddn_mid), tddn_hi) * 1e9 + tr_dn, tq_ns) + 2;
        I(tup) <+ ctime * (ddt(V(tup)) - 1e9 * upon * upto1(stop_up - V(tup)) + upoff * V(tup) / treset);
        I(tdn) <+ ctime * (ddt(V(tdn)) - 1e9 * dnon * upto1(stop_dn - V(tdn)) + dnoff * V(tdn) / treset);

        // turn-on ramps and the edges' charge (over the first tq of each pulse)
        upramp = upon * (softplus((V(tup) - td_up) / tr_up) - softplus((V(tup) - td_up) / tr_up - 1));
        dnramp = dnon * (softplus((V(tdn) - td_dn) / tr_dn) - softplus((V(tdn) - td_dn) / tr_dn - 1));
        upedge = upon * 0.5 * (1 - tanh((V(tup) - tq_ns) / 0.1));
        dnedge = dnon * 0.5 * (1 - tanh((V(tdn) - tq_ns) / 0.1));
        qedge = window(s, qlo, qmid, qhi) / 2;
        ileak = window(s, ileak_lo, ileak_mid, ileak_hi);

        I(VDD, OUT) <+ scale * iupdc * upramp;
        I(OUT, VSS) <+ scale * idndc * dnramp;
        I(VSS, OUT) <+ scale * qedge / tq * (upedge + dnedge);
        I(OUT, VSS) <+ (1 - upon) * (1 - dnon) * ileak;
        I(VDD, VSS) <+ scale * idd;
    end
endmodule
