// -----------------------------------------------------------------------------
// bandgap_model_tb.sv   Model outputs at a list of points
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module bandgap_model_tb;

    real        temperature;
    real        vdd;
    logic [4:0] trim;
    logic       test_en;
    logic       test_sel;
    real        vref;
    real        test;

    bandgap_model model (.*);

    // Each line of the file named by +points= is: tag temperature vdd code
    // test_en test_sel. Each point prints one line for the bench to read.
    initial begin : points
        string path, line, tag;
        integer file, fields, code, enable, select;
        real celsius, supply;

        if (!$value$plusargs("points=%s", path))
            $fatal(1, "bandgap_model_tb: no +points= file");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "bandgap_model_tb: cannot open %s", path);

        #1;
        while ($fgets(line, file)) begin
            fields = $sscanf(line, "%s %f %f %d %d %d", tag, celsius, supply, code,
                             enable, select);
            if (fields < 1 || tag == "#")
                continue;
            if (fields != 6 || code < 0 || code > 31)
                $fatal(1, "bandgap_model_tb: unreadable point '%s'", line);
            temperature = celsius;
            vdd         = supply;
            trim        = code[4:0];
            test_en     = enable[0];
            test_sel    = select[0];
            #1;
            $display("model tag=%0s vref=%.9f test=%.9f", tag, vref, test);
        end
        $fclose(file);
        $finish;
    end

endmodule
