Trim register
=============

``trim_register`` (``rtl/trim_register.v``) holds the eleven trim bits of the current reference. A code is shifted in serially, most significant bit first, and a strobe copies it to the outputs, which drive the reference's pins ``trim[10:0]`` directly. The outputs keep the previous code while the next one is shifted in, so the reference sees one change for each load. An asynchronous reset loads the power-on code into the shift register and the outputs.

The power-on code is 1062 (k code 16, R1 code 38), the code that the trim search chooses for the typical die on the schematic (parameter ``POWER_ON``).

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - rst_n
     - input
     - asynchronous reset, active low; loads the power-on code into the shift register and the outputs
   * - sclk
     - input
     - shift clock; each rising edge shifts ``sdata`` into bit 0 and every bit one place up
   * - sdata
     - input
     - serial data, most significant bit first
   * - load
     - input
     - strobe; its rising edge copies the shift register to ``trim``
   * - trim[10:0]
     - output
     - trim code, bits 10 to 6 the k code and bits 5 to 0 the R1 code; each output must switch between 0 and vdd within 10 ns at the reference's pins, as the codes bench drives them (Current reference, Trim through the register)

Timing
------

The register is described at the register-transfer level and has no gate-level timing of its own. The table gives the timing that the Icarus tests and the ``codes`` bench of the reference use, which is the timing that has been simulated.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
   * - sclk period
     - 1 us, high for 0.5 us
   * - sdata set-up before the rising edge of sclk
     - 0.25 us
   * - sdata hold after the rising edge of sclk
     - 0.75 us
   * - load after the eleventh rising edge of sclk
     - 1 us
   * - load high
     - 0.5 us
   * - rst_n low
     - 1 us in the codes bench, 0.4 us in the tests
   * - time from one load to the next in the codes bench
     - 300 us

The rising edge of load must not coincide with a rising edge of sclk, because the outputs would then take either the old or the new content of the shift register. A load with no shift before it copies the shift register again, so it keeps the code of the last load, or the power-on code after a reset. A reset during a shift discards the bits shifted so far.

Tests
-----

``tests/test_trim_register.py`` compiles the register with ``tests/cases/trim_register_tb.v`` in Icarus Verilog and checks the printed outputs: the power-on code at the reset, a load with no shift before it, loads of codes 0 and 2047 and of a walking one and a walking zero, outputs that hold through an eleven-bit shift until the strobe, and a reset in the middle of a shift. A copy of the register that shifts least significant bit first must fail the walking-one case.

In ngspice the register is the Verilator model that ``make`` builds into ``build/cosim/trim_register.so`` with ngspice's vlnggen script (``python -m mesabias.cosim``), loaded by the XSPICE model d_cosim. Verilator starts every register at 0 and gives no edge on an input that starts low, so the bench raises rst_n at time zero and pulls it low one clock period later.
