// brivane_lna: behavioural model of the Brivane 3.1-10.6 GHz LNA macro, as measured in the
// project's rf fixture (the macro with its 50 fF pad estimate at each port) at one corner and the
// held trim code. Every parameter is fitted by brivane/modelfit.py from block runs of the
// extracted core at the same corner (S-parameters, .noise, compression at 6 GHz, supply current):
// the model bench (brivane/modelbench.py) fits them and simulates this model in the same run.
// Continuous-time constructs only (ddt on internal nodes); compiled by OpenVAF (`make model`).
//
// Equations, from the input port to the output port:
//   input port     Zin(s) = rin + s*lin + 1/(s*cin): a series resonator whose reflection against
//                  50 ohm reaches s11_edge_db at the ladder's band edges fl and fh (fitted from the
//                  core's S11), so the match holds between them and is lost outside;
//                  lin = xe/(2 pi (fh - fl)), cin = 1/((2 pi)^2 fl fh lin), xe = 2*50*g/sqrt(1-g^2),
//                  g = 10^(s11_edge_db/20). v_r is the voltage across rin (noiseless).
//   noise          v_e = v_r + e_n, with e_n^2 = en_white + en_f2*(f/6 GHz)^2 (V^2/Hz): the
//                  input stage's white noise and its rise with frequency (gate noise into the
//                  drain through Cgs), fitted from the core's noise figure across the band.
//   gain           u(s) = a0 * H1(s) H2(s) H3(s) H4(s) * v_e: four second-order sections with the
//                  poles and zeros of the ladder's edges, the first stage, the shunt-peaked load and
//                  L_x (fitted together to the core's S21 over 1 to 18 GHz; the fit does not assign
//                  each section to one element). With x = s/(2 pi fk):
//                  Hk = (n0k + n1k x + n2k x^2)/(1 + x/qk + x^2), each scaled to |Hk| = 1 at 6 GHz,
//                  so a0 is the gain's magnitude at 6 GHz (sign included).
//   compression    e = vsat * tanh(u/vsat): vsat fitted from the core's input P1dB at 6 GHz.
//   output port    a Thevenin source e behind rout (the real part of the core's Z22 at 6 GHz).
//   supply         the core's supply current idd from vdd to vss (no signal dependence).
// The model is unilateral (S12 = 0); the core's reverse isolation is in the datasheet.

`include "constants.vams"
`include "disciplines.vams"

module brivane_lna(rfin, rfout, vdd, vss);
    inout rfin, rfout, vdd, vss;
    electrical rfin, rfout, vdd, vss;
    electrical nl, nr, ve;                     // input resonator's inner nodes, noisy input
    electrical w1, d1, w2, d2, w3, d3, w4, d4; // section states: w = state, d = tau*dw/dt

    // input port
    parameter real rin = 50.0 from (0:inf);
    parameter real fl = 2.8e9 from (0:inf);
    parameter real fh = 15.0e9 from (0:inf);
    parameter real s11_edge_db = -10.0 from (-inf:0);
    // gain and its four sections
    parameter real a0 = 3.0;
    parameter real f1 = 2.5e9 from (0:inf);
    parameter real q1 = 1.0 from (0:inf);
    parameter real n01 = 1.0;
    parameter real n11 = 0.0;
    parameter real n21 = 0.0;
    parameter real f2 = 6.0e9 from (0:inf);
    parameter real q2 = 0.7 from (0:inf);
    parameter real n02 = 1.0;
    parameter real n12 = 0.0;
    parameter real n22 = 0.0;
    parameter real f3 = 11.0e9 from (0:inf);
    parameter real q3 = 3.0 from (0:inf);
    parameter real n03 = 1.0;
    parameter real n13 = 0.0;
    parameter real n23 = 0.0;
    parameter real f4 = 14.0e9 from (0:inf);
    parameter real q4 = 1.0 from (0:inf);
    parameter real n04 = 1.0;
    parameter real n14 = 0.0;
    parameter real n24 = 0.0;
    // compression, output port, noise, supply
    parameter real vsat = 0.1 from (0:inf);
    parameter real rout = 50.0 from (0:inf);
    parameter real en_white = 0.0 from [0:inf);
    parameter real en_f2 = 0.0 from [0:inf);
    parameter real idd = 0.0 from [0:inf);

    real g, xe, lin, cin, t1, t2, t3, t4, y1, y2, y3, y4, u;

    analog begin
        // input port: series resonator rin, lin, cin from rfin to vss
        g = pow(10.0, s11_edge_db/20.0);
        xe = 2.0*50.0*g/sqrt(1.0 - g*g);
        lin = xe/(2.0*`M_PI*(fh - fl));
        cin = 1.0/(4.0*`M_PI*`M_PI*fl*fh*lin);
        V(rfin, nl) <+ lin*ddt(I(rfin, nl));
        I(nl, nr) <+ cin*ddt(V(nl, nr));
        I(nr, vss) <+ V(nr, vss)/rin;

        // noisy copy of v_r (a unit-conductance node): v_e = v_r + e_n
        I(ve, vss) <+ V(ve, vss) - V(nr, vss);
        I(ve, vss) <+ white_noise(en_white, "input_white");
        I(ve, vss) <+ flicker_noise(en_f2/(6.0e9*6.0e9), -2.0, "input_f2");

        // section k: tk^2 w'' + (tk/qk) w' + w = x (d = tk w'), y = n0 w + n1 d + n2 tk^2 w''
        t1 = 1.0/(2.0*`M_PI*f1);
        I(w1, vss) <+ V(d1, vss) - t1*ddt(V(w1, vss));
        I(d1, vss) <+ V(ve, vss) - V(w1, vss) - V(d1, vss)/q1 - t1*ddt(V(d1, vss));
        y1 = n01*V(w1, vss) + n11*V(d1, vss) + n21*(V(ve, vss) - V(w1, vss) - V(d1, vss)/q1);

        t2 = 1.0/(2.0*`M_PI*f2);
        I(w2, vss) <+ V(d2, vss) - t2*ddt(V(w2, vss));
        I(d2, vss) <+ y1 - V(w2, vss) - V(d2, vss)/q2 - t2*ddt(V(d2, vss));
        y2 = n02*V(w2, vss) + n12*V(d2, vss) + n22*(y1 - V(w2, vss) - V(d2, vss)/q2);

        t3 = 1.0/(2.0*`M_PI*f3);
        I(w3, vss) <+ V(d3, vss) - t3*ddt(V(w3, vss));
        I(d3, vss) <+ y2 - V(w3, vss) - V(d3, vss)/q3 - t3*ddt(V(d3, vss));
        y3 = n03*V(w3, vss) + n13*V(d3, vss) + n23*(y2 - V(w3, vss) - V(d3, vss)/q3);

        t4 = 1.0/(2.0*`M_PI*f4);
        I(w4, vss) <+ V(d4, vss) - t4*ddt(V(w4, vss));
        I(d4, vss) <+ y3 - V(w4, vss) - V(d4, vss)/q4 - t4*ddt(V(d4, vss));
        y4 = n04*V(w4, vss) + n14*V(d4, vss) + n24*(y3 - V(w4, vss) - V(d4, vss)/q4);

        // gain, compression and the output port
        u = a0*y4;
        I(rfout, vss) <+ (V(rfout, vss) - vsat*tanh(u/vsat))/rout;

        // supply current
        I(vdd, vss) <+ idd;
    end
endmodule
