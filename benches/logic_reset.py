import argparse
import os
import re
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from icarus import BenchError, run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"

# Each run starts from an unknown state, holds rst_n low with idle inputs, then releases it, and
# counts x and z bits on every output: 20 ns after the assertion, before any clock edge (the
# netlist's cell models take 1 ns a cell), five clocks into reset and five clocks after the release.
TESTBENCH = """`timescale 1ns/1ps
module column_ctrl_reset_tb;
  logic clk = 1'b0;
  logic rst_n, en, ev_ready;
  logic [63:0] req_n, ack;
  logic con_n, coff_n, any_n, cack, crst, ev_valid, ev_pol;
  logic [5:0] ev_addr;
  int total = 0;

  column_ctrl dut (.*);

  always #50 clk = !clk;

  task automatic count_unknowns(input string when);
    logic [70:0] outputs;
    int unknowns;
    outputs = {ack, cack, crst, ev_valid, ev_addr, ev_pol};
    unknowns = 0;
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
        unknowns++;
    $display("en %0d, ev_ready %0d, %s: %0d unknown output bits", en, ev_ready, when, unknowns);
    total += unknowns;
  endtask

  initial begin
    int en_level, ready_level;
    if (!$value$plusargs("en=%d", en_level) || !$value$plusargs("ready=%d", ready_level)) begin
      $display("give +en= and +ready=");
      $finish;
    end

    // every input leaves x together at 1 ns, so the asynchronous controls see their edges
    #1;
    rst_n = 1'b0;
    en = en_level[0];
    ev_ready = ready_level[0];
    req_n = '1;
    con_n = 1'b1;
    coff_n = 1'b1;
    any_n = 1'b1;
    #20 count_unknowns("before the first clock edge");
    repeat (5) @(posedge clk);
    #1 count_unknowns("five clocks into reset");
    @(negedge clk) rst_n = 1'b1;
    repeat (5) @(posedge clk);
    #1 count_unknowns("five clocks after release");
    $display("run unknowns %0d", total);
    $finish;
  end
endmodule
"""


def rtl_sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise BenchError("no rtl/*.sv")
    return [], files


def netlist_sources(netlist):
    """The flow's gate-level netlist of column_ctrl with the kit's functional cell models."""
    models = [CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v"]
    missing = [str(path) for path in models + [netlist] if not path.is_file()]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")
    return ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"], models + [netlist]


def unknowns(name, defines, files, folder):
    testbench = folder / "column_ctrl_reset_tb.sv"
    testbench.write_text(TESTBENCH)
    image = folder / f"reset_{name}.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-Wno-timescale", "-s", "column_ctrl_reset_tb", "-o", str(image)]
        + defines + [str(testbench)] + [str(path) for path in files], folder)
    total = 0
    for en in (0, 1):
        for ready in (0, 1):
            output = run(["vvp", "-n", str(image), f"+en={en}", f"+ready={ready}"], folder)
            found = re.findall(r"^run unknowns (\d+)$", output, re.MULTILINE)
            if len(found) != 1:
                raise BenchError(f"the {name} run with en {en}, ev_ready {ready} printed no count")
            total += int(found[0])
    return total


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", type=Path, help="the flow's gate-level netlist of column_ctrl")
    options = parser.parse_args()

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "reset"))
    folder.mkdir(parents=True, exist_ok=True)

    total = unknowns("rtl", *rtl_sources(), folder)
    if options.netlist:
        total += unknowns("netlist", *netlist_sources(options.netlist.resolve()), folder)
        print(f"ran the RTL and the netlist {options.netlist}")
    else:
        print("ran the RTL only: the flow's gate-level netlist does not exist yet")
    print(f"unknowns = {total}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        sys.exit(1)
