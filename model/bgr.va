// Static model of the bandgap reference: Vref against temperature, trim code and supply.
`include "constants.vams"
`include "disciplines.vams"

module bgr_model(vdd, vss, vref, t0, t1, t2, t3, t4, t5, t6, t7, pd);
    inout vdd, vss, vref, t0, t1, t2, t3, t4, t5, t6, t7, pd;
    electrical vdd, vss, vref, t0, t1, t2, t3, t4, t5, t6, t7, pd;

    // RESISTORS: c0 + c1*dT + c2*dT^2, dT from 27 C; R3 + R4(code) = r34(T) + sum of the bits' weights
    parameter real r10 = 80e3;
    parameter real r11 = 0.0;
    parameter real r12 = 0.0;
    parameter real r20 = 400e3;
    parameter real r21 = 0.0;
    parameter real r22 = 0.0;
    parameter real r340 = 888e3;
    parameter real r341 = 0.0;
    parameter real r342 = 0.0;
    parameter real w0 = 1e3;
    parameter real w1 = 2e3;
    parameter real w2 = 4e3;
    parameter real w3 = 8e3;
    parameter real w4 = 16e3;
    parameter real w5 = 32e3;
    parameter real w6 = 64e3;
    parameter real w7 = 128e3;
    parameter real tw1 = 0.0;
    parameter real tw2 = 0.0;

    // PNP: V_EB(T) at iref, V_G0, eta, V_EB at 27 C; log slope n(T)
    parameter real vg0q1 = 1.11;
    parameter real etaq1 = 6.6;
    parameter real veb0q1 = 0.596;
    parameter real irefq1 = 1e-6;
    parameter real nq10 = 1.0;
    parameter real nq11 = 0.0;
    parameter real nq12 = 0.0;
    parameter real vg0q2 = 1.11;
    parameter real etaq2 = 6.6;
    parameter real veb0q2 = 0.68;
    parameter real irefq2 = 1e-6;
    parameter real nq20 = 1.0;
    parameter real nq21 = 0.0;
    parameter real nq22 = 0.0;
    parameter real vg0q3 = 1.11;
    parameter real etaq3 = 6.6;
    parameter real veb0q3 = 0.588;
    parameter real irefq3 = 30e-9;
    parameter real nq30 = 1.0;
    parameter real nq31 = 0.0;
    parameter real nq32 = 0.0;

    // COPIES AND AMPLIFIERS: K_P and K_C at Vref = 1 V and their slopes per volt of Vref (the
    // copies' output conductance); K_C, K_3 and the CTAT offset also move with I_C (per uA about
    // 0.6 uA)
    parameter real kab0 = 1.0;
    parameter real kab1 = 0.0;
    parameter real kab2 = 0.0;
    parameter real kp0 = 0.9725;
    parameter real kp1 = 0.0;
    parameter real kp2 = 0.0;
    parameter real kpv0 = 0.0;
    parameter real kpv1 = 0.0;
    parameter real kpv2 = 0.0;
    parameter real kc0 = 2.187;
    parameter real kc1 = 0.0;
    parameter real kc2 = 0.0;
    parameter real kci = 0.0;
    parameter real kcit = 0.0;
    parameter real kcv0 = 0.0;
    parameter real kcv1 = 0.0;
    parameter real kcv2 = 0.0;
    parameter real kq30 = 0.04375;
    parameter real kq31 = 0.0;
    parameter real kq32 = 0.0;
    parameter real kq3i = 0.0;
    parameter real kq3it = 0.0;
    parameter real vos0 = 0.0;
    parameter real vos1 = 0.0;
    parameter real vos2 = 0.0;
    parameter real kamp0 = 0.2308;
    parameter real kamp1 = 0.0;
    parameter real kamp2 = 0.0;
    parameter real vosc0 = 0.0;
    parameter real vosc1 = 0.0;
    parameter real vosc2 = 0.0;
    parameter real vosci = 0.0;
    parameter real voscit = 0.0;

    // SUPPLY: relative change of Vref per volt about vdd0; supply current; below von the outputs
    // fall away (not fitted: the model holds from 1.71 to 1.98 V)
    parameter real psrr = 0.0;
    parameter real vdd0 = 1.8;
    parameter real idd0 = 10e-6;
    parameter real idd1 = 0.0;
    parameter real idd2 = 0.0;
    parameter real von = 1.3;

    // POWER-DOWN: with pd above vdd/2 the copies are off, vref sits on R2 at 0 V and the supply
    // carries only leakage, a floor plus a part that grows exponentially with temperature
    parameter real ipdf = 0.1e-9;
    parameter real ipd0 = 0.1e-9;
    parameter real ipdt = 0.05;

    real dt, supply, half, r1, r2, r34, wsum, wt;
    real kab, kp, kpv, kcv, kc, kq3, vos, kamp, vosc, nq1, nq2, nq3;
    real ia, ib, ic, i3, e1, vb, e3, va, vc, dic, iout, idd, on;
    integer it;

    // V_EB at temperature tk and emitter current i
    analog function real veb;
        input vg0, eta, veb0, n, iref, tk, i;
        real vg0, eta, veb0, n, iref, tk, i, vtk;
        begin
            vtk = `P_K * tk / `P_Q;
            veb = vg0 - (vg0 - veb0) * tk / 300.15 - (eta - 1.0) * vtk * ln(tk / 300.15)
                  + n * vtk * ln(i / iref);
        end
    endfunction

    analog begin
        dt = $temperature - 300.15;
        supply = V(vdd, vss);
        half = 0.5 * supply;

        // TRIM CODE: a pin above vdd/2 is a 1
        wsum = 0.0;
        if (V(t0, vss) > half) wsum = wsum + w0;
        if (V(t1, vss) > half) wsum = wsum + w1;
        if (V(t2, vss) > half) wsum = wsum + w2;
        if (V(t3, vss) > half) wsum = wsum + w3;
        if (V(t4, vss) > half) wsum = wsum + w4;
        if (V(t5, vss) > half) wsum = wsum + w5;
        if (V(t6, vss) > half) wsum = wsum + w6;
        if (V(t7, vss) > half) wsum = wsum + w7;

        r1 = r10 + r11 * dt + r12 * dt * dt;
        r2 = r20 + r21 * dt + r22 * dt * dt;
        wt = 1.0 + tw1 * dt + tw2 * dt * dt;
        r34 = r340 + r341 * dt + r342 * dt * dt + wsum * wt;
        kab = kab0 + kab1 * dt + kab2 * dt * dt;
        kp = kp0 + kp1 * dt + kp2 * dt * dt;
        kpv = kpv0 + kpv1 * dt + kpv2 * dt * dt;
        kcv = kcv0 + kcv1 * dt + kcv2 * dt * dt;
        vos = vos0 + vos1 * dt + vos2 * dt * dt;
        kamp = kamp0 + kamp1 * dt + kamp2 * dt * dt;
        nq1 = nq10 + nq11 * dt + nq12 * dt * dt;
        nq2 = nq20 + nq21 * dt + nq22 * dt * dt;
        nq3 = nq30 + nq31 * dt + nq32 * dt * dt;

        // THE TWO LOOPS
        // I_P*R1 = V_EB2 + V_os + k*(V_EB1 - V_EB3) - V_EB1 and I_C = (V_EB2 + V_osC)/(R3 + R4),
        // solved by fixed point on I_A: the gain back to I_A is about k*V_T/(I_A*R1) < 0.1
        ia = 0.08 / r1;
        ic = 0.0;
        for (it = 0; it < 40; it = it + 1) begin
            ib = kab * ia;
            vb = veb(vg0q2, etaq2, veb0q2, nq2, irefq2, $temperature, ib);
            if (it == 0)
                ic = vb / r34;
            dic = ic / 1e-6 - 0.6;
            vosc = vosc0 + vosc1 * dt + vosc2 * dt * dt + (vosci + voscit * dt) * dic;
            kc = kc0 + kc1 * dt + kc2 * dt * dt + (kci + kcit * dt) * dic;
            kq3 = kq30 + kq31 * dt + kq32 * dt * dt + (kq3i + kq3it * dt) * dic;
            vc = vb + vosc;
            ic = vc / r34;
            i3 = kq3 * ic;
            e3 = veb(vg0q3, etaq3, veb0q3, nq3, irefq3, $temperature, i3);
            e1 = veb(vg0q1, etaq1, veb0q1, nq1, irefq1, $temperature, ia);
            va = vb + vos + kamp * (e1 - e3);
            ia = (va - e1) / r1;
        end

        // OUTPUT: the copies' current into R2 (Vref = R2*(K_P*I_P + K_C*I_C)), drawn from vdd
        on = 1.0 / (1.0 + exp(-(supply - von) / 0.03));
        iout = on * ((kp + kpv * (V(vref, vss) - 1.0)) * ia + (kc + kcv * (V(vref, vss) - 1.0)) * ic)
               * (1.0 + psrr * (supply - vdd0));
        idd = on * (idd0 + idd1 * dt + idd2 * dt * dt);
        if (V(pd, vss) > half) begin
            iout = 0.0;
            idd = ipdf + ipd0 * exp(ipdt * dt);
        end
        I(vref, vss) <+ V(vref, vss) / r2;
        I(vdd, vref) <+ iout;
        I(vdd, vss) <+ idd - iout;
    end
endmodule
