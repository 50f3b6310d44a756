// -----------------------------------------------------------------------------
// bandgap_model.sv   Real-number model of the 1.2 V reference
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module bandgap_model #(
    parameter string PARAMETERS = "bandgap_model.params"
) (
    input  real        temperature,
    input  real        vdd,
    input  logic [4:0] trim,
    input  logic       test_en,
    input  logic       test_sel,
    output real        vref,
    output real        test
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CHARGE    = 1.602176634e-19;
    localparam real KELVIN    = 273.15;
    localparam real T0        = 300.15;

    // Fitted at one corner: see benches/model.tcl
    real vg0;          // VBE extrapolated to 0 K (V)
    real vbe0;         // VBE at T0 (V)
    real xti;          // curvature of VBE, in units of VT ln(T/T0)
    real ptat0;        // ladder drop x1 to a at T0 (V)
    real ptat1;        // its first-order drift beyond PTAT (1/K)
    real ptat2;        // and second-order (1/K^2)
    real offset;       // buffer output less its input (V)
    real vdd0;         // supply of the fit (V)
    real line_vref;    // dVREF/dVDD (V/V)
    real line_vbe;     // dVBE/dVDD (V/V)
    real share [0:31]; // tap voltage above node a, over the ladder drop
    bit  loaded = 0;

    // ---------------------------------------------------------------------
    // Parameters from the file named by +model_parameters= or PARAMETERS
    // ---------------------------------------------------------------------

    initial begin : load
        string path, line, name;
        integer file, taps, fields;
        real value;

        if (!$value$plusargs("model_parameters=%s", path))
            path = PARAMETERS;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "bandgap_model: cannot open %s", path);

        // a comment line starts with "# "
        taps = 0;
        while ($fgets(line, file)) begin
            fields = $sscanf(line, "%s %f", name, value);
            if (fields < 1 || name == "#")
                continue;
            if (fields != 2)
                $fatal(1, "bandgap_model: unreadable line '%s' in %s", line, path);
            if      (name == "vg0")       vg0       = value;
            else if (name == "vbe0")      vbe0      = value;
            else if (name == "xti")       xti       = value;
            else if (name == "ptat0")     ptat0     = value;
            else if (name == "ptat1")     ptat1     = value;
            else if (name == "ptat2")     ptat2     = value;
            else if (name == "offset")    offset    = value;
            else if (name == "vdd0")      vdd0      = value;
            else if (name == "line_vref") line_vref = value;
            else if (name == "line_vbe")  line_vbe  = value;
            else if (name == "share") begin
                if (taps > 31)
                    $fatal(1, "bandgap_model: more than 32 taps in %s", path);
                share[taps] = value;
                taps = taps + 1;
            end else
                $fatal(1, "bandgap_model: unknown parameter %s in %s", name, path);
        end
        $fclose(file);
        if (taps != 32)
            $fatal(1, "bandgap_model: %0d taps in %s, 32 expected", taps, path);
        loaded = 1;
    end

    // ---------------------------------------------------------------------
    // Equations
    // ---------------------------------------------------------------------

    function automatic real thermal_voltage(input real kelvin);
        return BOLTZMANN * kelvin / CHARGE;
    endfunction

    // Base-emitter voltage at the PTAT emitter current
    function automatic real vbe_at(input real kelvin);
        return vg0 - (vg0 - vbe0) * kelvin / T0
               - xti * thermal_voltage(kelvin) * $ln(kelvin / T0);
    endfunction

    // R2 times the PTAT current, VT ln 8 R2/R1 with its small drift
    function automatic real ptat_at(input real kelvin);
        real delta;
        delta = kelvin - T0;
        return ptat0 * kelvin / T0 * (1.0 + ptat1 * delta + ptat2 * delta * delta);
    endfunction

    // An unknown pin, or no parameters yet, gives NaN on both outputs, so a
    // bench sees it. The parameters are read only through loaded, once.
    localparam logic [63:0] NAN = 64'h7ff8_0000_0000_0000;

    real kelvin, core, vbe;

    always @* begin
        kelvin = temperature + KELVIN;
        core   = vbe_at(kelvin);
        vbe    = core + line_vbe * (vdd - vdd0);
        if (!loaded || $isunknown(trim) || $isunknown(test_en) || $isunknown(test_sel)) begin
            vref = $bitstoreal(NAN);
            test = $bitstoreal(NAN);
        end else begin
            vref = core + share[trim] * ptat_at(kelvin) + offset
                   + line_vref * (vdd - vdd0);
            // the mux passes no current, and a disabled pin is shown discharged
            if (!test_en)       test = 0.0;
            else if (test_sel)  test = vbe;
            else                test = vref;
        end
    end

endmodule
