// Real-number model of the reetune-lpf filter, integrated by the trapezoidal rule at a fixed step.
`timescale 1ns / 1ps

module lpf_model #(
    // DEFAULTS
    // Every default below comes from `signoff sim signoff/lpf.toml model
    // --corner tt` (extracted lpf_rmos, schematic OTAs, bias and replica).

    // COMPOSITES, PER HALF
    parameter real   UNIT_RES    = 3627.978,    // Ohm, one res_high_po unit
    parameter int    R2_UNITS_LO = 32,          // 100 kHz network
    parameter int    R1_UNITS_LO = 64,
    parameter int    N1_LO       = 6,
    parameter int    N2_LO       = 20,
    parameter int    R2_UNITS_HI = 8,           // 400 kHz network
    parameter int    R1_UNITS_HI = 16,
    parameter int    N1_HI       = 24,
    parameter int    N2_HI       = 80,
    parameter real   C_MID_LO    = 216.2511e-15,   // F, middle node, 100 kHz network
    parameter real   C_MID_HI    = 503.2787e-15,   // F, 400 kHz network

    // UNIT PAIR
    // Rows of VC (V), c1 (S), c3 (A/V^3) and c2 (A/V^2). c1 and c3 are those
    // of i = c1 v + c3 v^3, where v is the voltage across the pair and i the
    // difference of its two currents. c2 is the even term c2 u^2 of one unit
    // at u = v / 2 across it, which the pair cancels but the middle nodes'
    // common mode does not.
    parameter string FIT_TABLE   = "\
        0.800  6.1499994e-09   3.1772008e-07  -1.4648293e-07 \
        0.825  1.2869387e-08   5.8103237e-07  -2.8262958e-07 \
        0.850  2.6209621e-08   1.0284636e-06  -5.3044623e-07 \
        0.875  5.1771606e-08   1.7525532e-06  -9.6421981e-07 \
        0.900  9.8857808e-08   2.8297901e-06  -1.6812702e-06 \
        0.925  1.8138229e-07   4.2254699e-06  -2.7712948e-06 \
        0.950  3.1683481e-07   5.6979853e-06  -4.2534685e-06 \
        0.975  5.2207824e-07   6.8547906e-06  -6.0212695e-06 \
        1.000  8.0732547e-07   7.4068804e-06  -7.8588936e-06 \
        1.025  1.1722048e-06   7.3636183e-06  -9.5336849e-06 \
        1.050  1.6068774e-06   6.9368488e-06  -1.0894425e-05 \
        1.075  2.0967385e-06   6.3303355e-06  -1.1904072e-05 \
        1.100  2.6268422e-06   5.6621968e-06  -1.2604689e-05 \
        1.125  3.1843399e-06   4.9922342e-06  -1.3067056e-05 \
        1.150  3.7593042e-06    4.352459e-06  -1.3359414e-05 \
        1.175  4.3446153e-06   3.7597936e-06  -1.3535847e-05 \
        1.200  4.9354262e-06   3.2211834e-06  -1.3635092e-05 \
        1.225  5.5285463e-06    2.736911e-06  -1.3683245e-05 \
        1.250  6.1219079e-06   2.3032819e-06  -1.3697183e-05 \
        1.275  6.7141654e-06   1.9146294e-06  -1.3687528e-05 \
        1.300  7.3044199e-06   1.5646349e-06  -1.3660849e-05 \
        1.325  7.8920393e-06   1.2471337e-06  -1.3621166e-05 \
        1.350  8.4765472e-06   9.5653413e-07  -1.3570951e-05 \
        1.375  9.0575557e-06   6.8798621e-07  -1.3511748e-05 \
        1.400  9.6347273e-06   4.3740569e-07  -1.3444565e-05 \
        1.425  1.0207754e-05   2.0142228e-07    -1.33701e-05 \
        1.450  1.0776346e-05  -2.2705906e-08  -1.3288879e-05 \
        1.475  1.1340226e-05   -2.371867e-07  -1.3201331e-05 \
        1.500  1.1899129e-05  -4.4378465e-07  -1.3107835e-05 \
        1.525  1.2452801e-05  -6.4390152e-07  -1.3008741e-05 \
        1.550  1.3000996e-05  -8.3864531e-07  -1.2904379e-05 \
        1.575  1.3543484e-05  -1.0288873e-06  -1.2795071e-05 \
        1.600  1.4080042e-05  -1.2153087e-06  -1.2681128e-05 \
        1.625  1.4610463e-05  -1.3984382e-06  -1.2562853e-05 \
        1.650  1.5134549e-05  -1.5786822e-06  -1.2440539e-05 \
        1.675  1.5652118e-05  -1.7563484e-06  -1.2314472e-05 \
        1.700  1.6162999e-05  -1.9316657e-06  -1.2184931e-05",
    parameter real   FIT_SPAN    = 0.15,        // V, largest pair voltage in the fit
    parameter real   VC2         = 0.9871118,   // V

    // INTEGRATORS, PER SIDE
    parameter real   C_UNIT      = 5.0e-12,     // F, one MIM unit
    parameter int    C1_UNITS    = 2,
    parameter int    C2_UNITS    = 1,
    parameter real   R_LEAD1     = 738.5062,    // Ohm
    parameter real   R_LEAD2     = 738.5062,

    // OTAS UNDER LOAD
    parameter real   A0_OTA1_LO  = 2205.511,    // V/V, 100 kHz range
    parameter real   GBW_OTA1_LO = 26.21932e6,  // Hz
    parameter real   CIN_OTA1_LO = 2.718224e-12,  // F per side, input at f0
    parameter real   A0_OTA2_LO  = 1189.863,
    parameter real   GBW_OTA2_LO = 39.19959e6,
    parameter real   CIN_OTA2_LO = 2.113382e-12,
    parameter real   A0_OTA1_HI  = 1243.347,    // 400 kHz range
    parameter real   GBW_OTA1_HI = 26.38345e6,
    parameter real   CIN_OTA1_HI = 2.70775e-12,
    parameter real   A0_OTA2_HI  = 502.7802,
    parameter real   GBW_OTA2_HI = 39.47807e6,
    parameter real   CIN_OTA2_HI = 2.079081e-12,

    // INTEGRATION
    parameter real   STEP        = 20.0e-9,     // s
    parameter real   TOLERANCE   = 1.0e-8,      // V, last Newton step
    parameter int    ITERATIONS  = 40,

    // DEAD START
    parameter real   START_P     = 1.2,         // V, every P-side output while unpowered
    parameter real   START_N     = 0.0
) (
    input  real  inp, inn,      // V, common mode at vcm
    input  real  vcm,
    input  real  vc1,           // V, 0.9 to 1.7
    input  logic sel_lo, sel_hi,
    input  logic powered,       // low: supplies not up
    output real  outp, outn
);

    // NODES
    // The four summing nodes and the eight middle nodes are the unknowns of
    // each Newton step. Every other node is an input or a linear function of
    // the summing nodes through the OTAs, and slope holds its derivative
    // against each summing node.
    localparam int S1A = 0, S1B = 1, S2A = 2, S2B = 3;
    localparam int O1A = 4, O1B = 5, OUTP = 6, OUTN = 7, INP = 8, INN = 9;
    localparam int NODES = 10;
    localparam int RIN = 0, RFB = 1, R12 = 2, RQ = 3;
    localparam int LO = 0, HI = 1;
    localparam int ROWS = 64;
    localparam real PI = 3.14159265358979323846;

    real node [0:NODES-1];
    real slope [0:NODES-1][0:3];
    real residual [0:3];
    real jacobian [0:3][0:3];
    real delta [0:3];
    real sumPast [0:3];
    real largest;

    // FIT TABLE
    real tableVc [0:ROWS-1];
    real tableLogC1 [0:ROWS-1];
    real tableCubic [0:ROWS-1];   // c3 / c1
    real tableEven [0:ROWS-1];    // c2 / c1
    int  rows;
    real c1Vc1, c3Vc1, c2Vc1, c1Vc2, c3Vc2, c2Vc2, lastVc1;
    bit  warnedRange;

    // NETWORKS
    // Each composite half is indexed by composite, side (0 for P, 1 for N)
    // and network. middleCap is the conductance of the middle node's
    // capacitance in a backward-Euler step.
    real r1 [0:1], r2 [0:1];
    real n1 [0:1], n2 [0:1];
    bit  selected [0:1];
    int  driveNode [0:3][0:1], sumNode [0:3][0:1];
    real middle [0:3][0:1][0:1], middlePast [0:3][0:1][0:1];
    real middleCap [0:1];
    real middleError [0:3][0:1][0:1], middleTotal [0:3][0:1][0:1], middleShunt [0:3][0:1][0:1];

    // INTEGRATOR STATE
    // Each OTA output is a differential part and a common mode. The capacitor
    // branch carries its lead resistor, and history is its trapezoidal source.
    // inputCap is the conductance of the OTA's input capacitance in a
    // backward-Euler step.
    //
    // Both parasitic capacitances take backward-Euler steps, because their
    // time constants (2 to 6 ns) lie far below the step, where trapezoidal
    // steps leave them ringing at the step rate. Their error at f0 is a few
    // percent of their own small share.
    int  outputNode [0:1][0:1], inputNode [0:1][0:1];  // integrator, side
    real differential [0:1], differentialPast [0:1];
    real inputPast [0:1];
    real commonMode [0:1], commonModePast [0:1];
    real pole [0:1], gain [0:1];
    real cmPole [0:1], inputCap [0:1];
    real capacitance [0:1], leadConductance [0:1];
    real capVoltage [0:1][0:1], capCurrent [0:1][0:1], capTrial [0:1][0:1];
    real history [0:1][0:1];
    bit  started;

    // TABLE PARSE

    initial begin : parse
        string text, word;
        real   values [0:4*ROWS-1];
        int    count, index;
        byte   character;
        text = FIT_TABLE;
        if (text.len() == 0)
            $fatal(1, "lpf_model: FIT_TABLE is empty");
        count = 0;
        word = "";
        for (index = 0; index <= text.len(); index++) begin
            character = (index < text.len()) ? text[index] : " ";
            if (character == " " || character == "\n" || character == "\t" || character == ",") begin
                if (word.len() > 0) begin
                    if (count >= 4 * ROWS)
                        $fatal(1, "lpf_model: FIT_TABLE has more than %0d rows", ROWS);
                    values[count] = word.atoreal();
                    count++;
                    word = "";
                end
            end else begin
                word = {word, string'(character)};
            end
        end
        if (count % 4 != 0 || count < 16)
            $fatal(1, "lpf_model: FIT_TABLE needs at least four rows of VC, c1, c3 and c2, got %0d numbers", count);
        rows = count / 4;
        for (index = 0; index < rows; index++) begin
            tableVc[index] = values[4 * index];
            if (values[4 * index + 1] <= 0.0)
                $fatal(1, "lpf_model: c1 at VC = %g V is not positive", tableVc[index]);
            if (index > 0 && tableVc[index] <= tableVc[index - 1])
                $fatal(1, "lpf_model: FIT_TABLE VC must rise, %g follows %g", tableVc[index], tableVc[index - 1]);
            tableLogC1[index] = $ln(values[4 * index + 1]);
            tableCubic[index] = values[4 * index + 2] / values[4 * index + 1];
            tableEven[index] = values[4 * index + 3] / values[4 * index + 1];
        end
        interpolate(VC2, c1Vc2, c3Vc2, c2Vc2);
        lastVc1 = -1.0;
    end

    // UNIT PAIR

    // Column 0 is log c1, 1 is c3 / c1 and 2 is c2 / c1
    function automatic real lagrange(input real x, input int first, input int column);
        real sum, term;
        int  j, k;
        sum = 0.0;
        for (j = first; j < first + 4; j++) begin
            term = (column == 0) ? tableLogC1[j] : (column == 1) ? tableCubic[j] : tableEven[j];
            for (k = first; k < first + 4; k++)
                if (k != j)
                    term = term * (x - tableVc[k]) / (tableVc[j] - tableVc[k]);
            sum += term;
        end
        return sum;
    endfunction

    // c1 is close to exponential in VC below threshold, so it is interpolated
    // in its logarithm, and c3 and c2 as their ratios to c1. Cubic
    // interpolation through the four nearest rows.
    task automatic interpolate(input real vc, output real c1, output real c3, output real c2);
        real x;
        int  k, first;
        x = vc;
        if (x < tableVc[0] || x > tableVc[rows - 1]) begin
            if (!warnedRange)
                $warning("lpf_model: VC = %g V lies outside the fit (%g to %g V) and is clamped",
                         vc, tableVc[0], tableVc[rows - 1]);
            warnedRange = 1;
            x = (x < tableVc[0]) ? tableVc[0] : tableVc[rows - 1];
        end
        k = 0;
        while (k < rows - 2 && x > tableVc[k + 1])
            k++;
        first = k - 1;
        if (first < 0) first = 0;
        if (first > rows - 4) first = rows - 4;
        c1 = $exp(lagrange(x, first, 0));
        c3 = c1 * lagrange(x, first, 1);
        c2 = c1 * lagrange(x, first, 2);
    endtask

    // One unit at u across it carries half the pair current at v = 2u and
    // its own even term. Past the fitted span the law goes on along its
    // tangent, so that neither term takes over in a large step.
    task automatic law(input real u, input real c1, input real c3, input real c2,
                       output real current, output real conductance);
        real v, limit;
        v = 2.0 * u;
        limit = v;
        if (v > FIT_SPAN) limit = FIT_SPAN;
        if (v < -FIT_SPAN) limit = -FIT_SPAN;
        conductance = c1 + 3.0 * c3 * limit * limit + c2 * limit;
        current = 0.5 * (c1 * limit + c3 * limit * limit * limit) + 0.25 * c2 * limit * limit
                + 0.5 * conductance * (v - limit);
    endtask

    // CIRCUIT
    // Integrator 1 takes the input through Rin and the output crossed through
    // Rfb, and integrator 2 takes integrator 1 through R12 and its own output
    // through Rq. Each OTA inverts from its A summing node to its A output.
    task automatic connect(input int index, input int drive, input int drive_n, input int summing, input int summing_n);
        driveNode[index][0] = drive;
        driveNode[index][1] = drive_n;
        sumNode[index][0] = summing;
        sumNode[index][1] = summing_n;
    endtask

    initial begin : circuit
        connect(RIN, INP, INN, S1A, S1B);
        connect(RFB, OUTN, OUTP, S1A, S1B);
        connect(R12, O1A, O1B, S2A, S2B);
        connect(RQ, OUTP, OUTN, S2A, S2B);
        inputNode[0][0] = S1A;
        inputNode[0][1] = S1B;
        outputNode[0][0] = O1A;
        outputNode[0][1] = O1B;
        inputNode[1][0] = S2A;
        inputNode[1][1] = S2B;
        outputNode[1][0] = OUTP;
        outputNode[1][1] = OUTN;
    end

    // COMPOSITE HALF
    // R2 from the drive node to the middle node, R1 and M1 from there to the
    // summing node, M2 from there to VCM, and the middle node's capacitance.
    // The middle node is eliminated from the Newton step here, so the half
    // adds its current into the summing node with derivatives against the
    // drive and summing nodes alone.
    task automatic composite(input int index, input int side);
        real v, i1, g1, i2, g2, error, total, shunt, dDrive, dSumming;
        int  network, j, drive, summing;
        drive = driveNode[index][side];
        summing = sumNode[index][side];
        for (network = LO; network <= HI; network++) begin
            if (selected[network]) begin
                v = middle[index][side][network];
                law(v - node[summing], c1Vc1, c3Vc1, c2Vc1, i1, g1);
                law(v - vcm, c1Vc2, c3Vc2, c2Vc2, i2, g2);
                i1 = n1[network] * i1;
                g1 = n1[network] * g1;
                error = (v - node[drive]) / r2[network] + (v - node[summing]) / r1[network]
                      + i1 + n2[network] * i2 + middleCap[network] * (v - middlePast[index][side][network]);
                shunt = 1.0 / r1[network] + g1;
                total = 1.0 / r2[network] + shunt + n2[network] * g2 + middleCap[network];
                middleError[index][side][network] = error;
                middleTotal[index][side][network] = total;
                middleShunt[index][side][network] = shunt;
                residual[summing] += (v - node[summing]) / r1[network] + i1 - shunt * error / total;
                dDrive = shunt / (r2[network] * total);
                dSumming = -shunt * (total - shunt) / total;
                for (j = 0; j < 4; j++)
                    jacobian[summing][j] += dDrive * slope[drive][j] + dSumming * slope[summing][j];
            end
        end
    endtask

    // The middle nodes' share of the Newton step, from the summing nodes' DELTA
    task automatic moveMiddle(input int index, input int side);
        real moved, step;
        int  network, j, drive, summing;
        drive = driveNode[index][side];
        summing = sumNode[index][side];
        moved = 0.0;
        for (j = 0; j < 4; j++)
            moved += slope[drive][j] * delta[j];
        for (network = LO; network <= HI; network++) begin
            if (selected[network]) begin
                step = -(middleError[index][side][network] - moved / r2[network]
                         - middleShunt[index][side][network] * delta[summing])
                       / middleTotal[index][side][network];
                middle[index][side][network] += step;
                if (step > largest || -step > largest)
                    largest = (step > 0.0) ? step : -step;
            end
        end
    endtask

    // Lead resistor and integrating capacitor from an OTA output to its
    // summing node. With ADD set, the branch goes into the Newton step.
    task automatic capacitor(input int integrator, input int side, input bit add);
        real current, g;
        int  j, source, summing;
        source = outputNode[integrator][side];
        summing = inputNode[integrator][side];
        g = leadConductance[integrator];
        current = g * (node[source] - node[summing] - history[integrator][side]);
        capTrial[integrator][side] = current;
        if (add) begin
            residual[summing] += current;
            for (j = 0; j < 4; j++)
                jacobian[summing][j] += g * (slope[source][j] - slope[summing][j]);
        end
    endtask

    // OTAS
    // A0 with one pole at GBW / A0 on the differential part, and the common
    // mode led to VCM at the GBW. The input capacitance goes on the summing
    // nodes in evaluate.
    task automatic amplifiers();
        int  ota, j, a, b, sa, sb;
        for (ota = 0; ota < 2; ota++) begin
            a  = outputNode[ota][0];
            b  = outputNode[ota][1];
            sa = inputNode[ota][0];
            sb = inputNode[ota][1];
            differential[ota] = pole[ota] * differentialPast[ota]
                              - gain[ota] * (node[sa] - node[sb] + inputPast[ota]);
            node[a] = commonMode[ota] + 0.5 * differential[ota];
            node[b] = commonMode[ota] - 0.5 * differential[ota];
            for (j = 0; j < 4; j++) begin
                slope[a][j] = 0.0;
                slope[b][j] = 0.0;
            end
            slope[a][sa] = -0.5 * gain[ota];
            slope[a][sb] = 0.5 * gain[ota];
            slope[b][sa] = 0.5 * gain[ota];
            slope[b][sb] = -0.5 * gain[ota];
        end
    endtask

    task automatic evaluate();
        int i, j, index, side;
        for (i = 0; i < 4; i++) begin
            residual[i] = 0.0;
            for (j = 0; j < 4; j++)
                jacobian[i][j] = 0.0;
        end
        amplifiers();
        for (index = 0; index < 4; index++)
            for (side = 0; side < 2; side++)
                composite(index, side);
        for (index = 0; index < 2; index++)
            for (side = 0; side < 2; side++) begin
                capacitor(index, side, 1);
                i = inputNode[index][side];
                residual[i] -= inputCap[index] * (node[i] - sumPast[i]);
                jacobian[i][i] -= inputCap[index];
            end
    endtask

    // Gaussian elimination with partial pivoting, delta = -J^-1 residual
    task automatic eliminate();
        real a [0:3][0:4];
        real factor, swap;
        int  i, j, k, pivot;
        for (i = 0; i < 4; i++) begin
            for (j = 0; j < 4; j++)
                a[i][j] = jacobian[i][j];
            a[i][4] = -residual[i];
        end
        for (k = 0; k < 4; k++) begin
            pivot = k;
            for (i = k + 1; i < 4; i++)
                if ((a[i][k] < 0 ? -a[i][k] : a[i][k]) > (a[pivot][k] < 0 ? -a[pivot][k] : a[pivot][k]))
                    pivot = i;
            if (a[pivot][k] == 0.0)
                $fatal(1, "lpf_model: singular Jacobian at %t", $realtime);
            for (j = k; j <= 4; j++) begin
                swap = a[k][j];
                a[k][j] = a[pivot][j];
                a[pivot][j] = swap;
            end
            for (i = k + 1; i < 4; i++) begin
                factor = a[i][k] / a[k][k];
                for (j = k; j <= 4; j++)
                    a[i][j] -= factor * a[k][j];
            end
        end
        for (i = 3; i >= 0; i--) begin
            delta[i] = a[i][4];
            for (j = i + 1; j < 4; j++)
                delta[i] -= a[i][j] * delta[j];
            delta[i] = delta[i] / a[i][i];
        end
    endtask

    // SETUP

    initial begin : setup
        int i, j;
        r2[LO] = R2_UNITS_LO * UNIT_RES;
        r1[LO] = R1_UNITS_LO * UNIT_RES;
        n1[LO] = N1_LO;
        n2[LO] = N2_LO;
        r2[HI] = R2_UNITS_HI * UNIT_RES;
        r1[HI] = R1_UNITS_HI * UNIT_RES;
        n1[HI] = N1_HI;
        n2[HI] = N2_HI;
        middleCap[LO] = C_MID_LO / STEP;
        middleCap[HI] = C_MID_HI / STEP;
        capacitance[0] = C1_UNITS * C_UNIT;
        capacitance[1] = C2_UNITS * C_UNIT;
        for (i = 0; i < 2; i++)
            leadConductance[i] = 1.0 / ((i ? R_LEAD2 : R_LEAD1) + 0.5 * STEP / capacitance[i]);
        for (i = 0; i < NODES; i++)
            for (j = 0; j < 4; j++)
                slope[i][j] = (i == j) ? 1.0 : 0.0;
        started = 0;
        outp = START_P;
        outn = START_N;
    end

    // Dead start: every P-side output at START_P and every N-side output at
    // START_N, the summing nodes at VCM and the capacitors charged between them.
    task automatic hold();
        int ota, side, index, network;
        for (ota = 0; ota < 2; ota++) begin
            differential[ota] = START_P - START_N;
            differentialPast[ota] = START_P - START_N;
            commonMode[ota] = 0.5 * (START_P + START_N);
            commonModePast[ota] = commonMode[ota];
            inputPast[ota] = 0.0;
            for (side = 0; side < 2; side++) begin
                capVoltage[ota][side] = (side ? START_N : START_P) - vcm;
                capCurrent[ota][side] = 0.0;
            end
        end
        for (index = S1A; index <= S2B; index++) begin
            node[index] = vcm;
            sumPast[index] = vcm;
        end
        for (index = 0; index < 4; index++)
            for (side = 0; side < 2; side++)
                for (network = 0; network < 2; network++) begin
                    middle[index][side][network] = vcm;
                    middlePast[index][side][network] = vcm;
                end
        outp = START_P;
        outn = START_N;
    endtask

    // TIME STEP

    always #(STEP * 1s) begin : advance
        real a0 [0:1], gbw [0:1], cin [0:1];
        real omega, guess;
        int  ota, side, index, network, iteration, i;

        // A model powered from time zero still starts from the dead start.
        if (powered !== 1'b1 || !started) begin
            hold();
            started = 1;
        end
        if (powered === 1'b1) begin

            // Inputs and range
            node[INP] = inp;
            node[INN] = inn;
            selected[LO] = (sel_lo === 1'b1);
            selected[HI] = (sel_hi === 1'b1);
            if (vc1 != lastVc1) begin
                interpolate(vc1, c1Vc1, c3Vc1, c2Vc1);
                lastVc1 = vc1;
            end

            // OTA coefficients, from the 400 kHz figures whenever that network is on
            a0[0]  = selected[HI] ? A0_OTA1_HI : A0_OTA1_LO;
            gbw[0] = selected[HI] ? GBW_OTA1_HI : GBW_OTA1_LO;
            a0[1]  = selected[HI] ? A0_OTA2_HI : A0_OTA2_LO;
            gbw[1] = selected[HI] ? GBW_OTA2_HI : GBW_OTA2_LO;
            cin[0] = selected[HI] ? CIN_OTA1_HI : CIN_OTA1_LO;
            cin[1] = selected[HI] ? CIN_OTA2_HI : CIN_OTA2_LO;
            for (ota = 0; ota < 2; ota++) begin
                omega = 2.0 * PI * gbw[ota] / a0[ota];
                pole[ota] = (1.0 - 0.5 * STEP * omega) / (1.0 + 0.5 * STEP * omega);
                gain[ota] = a0[ota] * 0.5 * STEP * omega / (1.0 + 0.5 * STEP * omega);
                // The common mode steps exactly, because a trapezoidal step
                // far above its time constant leaves it ringing.
                cmPole[ota] = $exp(-2.0 * PI * gbw[ota] * STEP);
                commonMode[ota] = cmPole[ota] * commonModePast[ota] + (1.0 - cmPole[ota]) * vcm;
                inputCap[ota] = cin[ota] / STEP;
                for (side = 0; side < 2; side++)
                    history[ota][side] = capVoltage[ota][side]
                                       + 0.5 * STEP / capacitance[ota] * capCurrent[ota][side];
            end

            // Newton step from a linear extrapolation of the last two steps
            for (i = 0; i < 4; i++) begin
                guess = 2.0 * node[i] - sumPast[i];
                sumPast[i] = node[i];
                node[i] = guess;
            end
            for (index = 0; index < 4; index++)
                for (side = 0; side < 2; side++)
                    for (network = 0; network < 2; network++) begin
                        guess = 2.0 * middle[index][side][network] - middlePast[index][side][network];
                        middlePast[index][side][network] = middle[index][side][network];
                        if (selected[network]) begin
                            middle[index][side][network] = guess;
                        end else begin
                            // An idle network's middle node follows its drive through R2.
                            middle[index][side][network] = node[driveNode[index][side]];
                            middlePast[index][side][network] = node[driveNode[index][side]];
                        end
                    end
            for (iteration = 0; iteration < ITERATIONS; iteration++) begin
                evaluate();
                eliminate();
                largest = 0.0;
                for (i = 0; i < 4; i++) begin
                    if (delta[i] > 0.2) delta[i] = 0.2;
                    if (delta[i] < -0.2) delta[i] = -0.2;
                    node[i] += delta[i];
                    if (delta[i] > largest || -delta[i] > largest)
                        largest = (delta[i] > 0.0) ? delta[i] : -delta[i];
                end
                for (index = 0; index < 4; index++)
                    for (side = 0; side < 2; side++)
                        moveMiddle(index, side);
                if (largest < TOLERANCE)
                    break;
            end
            if (iteration == ITERATIONS)
                $fatal(1, "lpf_model: no convergence at %t", $realtime);

            // Commit the step at the last summing nodes
            amplifiers();
            for (ota = 0; ota < 2; ota++) begin
                for (side = 0; side < 2; side++) begin
                    capacitor(ota, side, 0);
                    capVoltage[ota][side] += 0.5 * STEP / capacitance[ota]
                                           * (capTrial[ota][side] + capCurrent[ota][side]);
                    capCurrent[ota][side] = capTrial[ota][side];
                end
                differentialPast[ota] = differential[ota];
                commonModePast[ota] = commonMode[ota];
                inputPast[ota] = node[inputNode[ota][0]] - node[inputNode[ota][1]];
            end
            outp = node[OUTP];
            outn = node[OUTN];
        end
    end

endmodule
