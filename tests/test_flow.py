import importlib.util
from pathlib import Path

import pytest

from lakelight import flow

spec = importlib.util.spec_from_file_location("decision_path", Path(__file__).parent.parent / "flow/decision_path.py")
decision_path = importlib.util.module_from_spec(spec)
spec.loader.exec_module(decision_path)

needs_kit = pytest.mark.skipif(not (decision_path.LIBERTY.exists() and decision_path.CELLS.exists()),
                               reason="the sky130_fd_sc_hd Liberty or SPICE is not installed")

# flattened names as the flow writes them: escaped, with a space before the closing parenthesis
DUAL = r"""module lakelight_dual_controller (clk,
    decision_a,
    decision_b,
    fire_a,
    fire_b,
    rst_n,
    swap);
 input clk;
 input decision_a;
 input decision_b;
 output fire_a;
 output fire_b;
 input rst_n;
 output swap;

 sky130_fd_sc_hd__clkbuf_4 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__clkbuf_4 clkbuf_1_0__f_clk (.A(clknet_0_clk),
    .X(clknet_1_0__leaf_clk));
 sky130_fd_sc_hd__clkbuf_4 clkbuf_1_1__f_clk (.A(clknet_0_clk),
    .X(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__dfrtn_1 \reset_sync[1]$_DFF_NN0_  (.D(\reset_sync[0] ),
    .Q(run_n),
    .RESET_B(rst_n),
    .CLK_N(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__buf_4 place1 (.A(run_n),
    .X(net3));
 sky130_fd_sc_hd__buf_1 input1 (.A(decision_a),
    .X(net1));
 sky130_fd_sc_hd__buf_1 input2 (.A(decision_b),
    .X(net2));
 sky130_fd_sc_hd__dfrtn_1 \channel_a.decision_q$_DFF_NN0_  (.D(net1),
    .Q(\channel_a.decision_q ),
    .RESET_B(net3),
    .CLK_N(clknet_1_0__leaf_clk));
 sky130_fd_sc_hd__buf_2 \channel_a.fire_buffer  (.A(\channel_a.decision_q ),
    .X(fire_a));
 sky130_fd_sc_hd__buf_2 \channel_a.count_buffer  (.A(\channel_a.decision_q ),
    .X(\channel_a.decision_count ));
 sky130_fd_sc_hd__dfrtn_1 \channel_b.decision_q$_DFF_NN0_  (.D(net2),
    .Q(\channel_b.decision_q ),
    .RESET_B(net3),
    .CLK_N(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__buf_2 \channel_b.fire_buffer  (.A(\channel_b.decision_q ),
    .X(fire_b));
 sky130_fd_sc_hd__buf_2 \channel_b.count_buffer  (.A(\channel_b.decision_q ),
    .X(\channel_b.decision_count ));
 sky130_fd_sc_hd__mux2_1 _10_ (.A0(swap_q),
    .A1(swap_request),
    .S(window_end),
    .X(_05_));
 sky130_fd_sc_hd__dfrtp_1 \swap$_DFF_PN0_  (.D(_05_),
    .Q(swap_q),
    .RESET_B(run_n),
    .CLK(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__buf_2 output3 (.A(swap_q),
    .X(swap));
endmodule
"""

SINGLE = r"""module lakelight_controller (clk,
    decision,
    fire,
    rst_n);
 input clk;
 input decision;
 output fire;
 input rst_n;

 sky130_fd_sc_hd__clkbuf_4 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__dfrtn_1 \reset_sync[1]$_DFF_NN0_  (.D(\reset_sync[0] ),
    .Q(run_n),
    .RESET_B(rst_n),
    .CLK_N(clknet_0_clk));
 sky130_fd_sc_hd__dfrtn_1 \decision_q$_DFF_NN0_  (.D(decision),
    .Q(decision_q),
    .RESET_B(run_n),
    .CLK_N(clknet_0_clk));
 sky130_fd_sc_hd__buf_2 fire_buffer (.A(decision_q),
    .X(fire));
 sky130_fd_sc_hd__buf_2 count_buffer (.A(decision_q),
    .X(decision_count));
endmodule
"""


def spef(names):
    lines = ["*SPEF \"ieee 1481-1999\"", "*C_UNIT 1 FF", "", "*NAME_MAP"]
    lines += [f"*{index} {name.replace('.', chr(92) + '.')}" for index, name in enumerate(names, 1)]
    lines += ["", "*PORTS", ""]
    lines += [f"*D_NET *{index} 1.0" for index in range(1, len(names) + 1)]
    return "\n".join(lines) + "\n"


def results(folder, netlist, nets):
    (folder / "6_final.v").write_text(netlist)
    (folder / "6_final.spef").write_text(spef(nets))
    return folder


DUAL_NETS = ["clk", "clknet_0_clk", "clknet_1_0__leaf_clk", "clknet_1_1__leaf_clk", "run_n", "net3",
             "decision_a", "decision_b", "net1", "net2", "channel_a.decision_q", "channel_b.decision_q",
             "fire_a", "fire_b", "channel_a.decision_count", "channel_b.decision_count", "_05_", "swap_q", "swap"]


def test_fire_path_found_under_channel_prefix(tmp_path):
    netlist = tmp_path / "dual.v"
    netlist.write_text(DUAL)
    flow.check_fire_path(netlist, flow.DESIGNS["dual"].channels)


def test_fire_path_found_under_bare_names(tmp_path):
    netlist = tmp_path / "single.v"
    netlist.write_text(SINGLE)
    flow.check_fire_path(netlist, flow.DESIGNS["single"].channels)


def test_fire_path_rejects_a_buffer_on_the_wrong_port(tmp_path):
    netlist = tmp_path / "dual.v"
    netlist.write_text(DUAL.replace(".X(fire_b));", ".X(fire_c));"))
    with pytest.raises(flow.FlowError, match="channel_b.fire_buffer does not drive the port fire_b"):
        flow.check_fire_path(netlist, flow.DESIGNS["dual"].channels)


def test_fire_path_rejects_a_cell_between_flop_and_buffer(tmp_path):
    netlist = tmp_path / "dual.v"
    netlist.write_text(DUAL.replace(r".Q(\channel_a.decision_q ),", ".Q(rebuffered),"))
    with pytest.raises(flow.FlowError, match="channel_a.fire_buffer is not driven by the decision flop"):
        flow.check_fire_path(netlist, flow.DESIGNS["dual"].channels)


@needs_kit
def test_dual_path_holds_both_channels_and_the_swap_flop(tmp_path):
    text, cells, _ = decision_path.build(results(tmp_path, DUAL, DUAL_NETS), "dual")
    lines = text.splitlines()
    assert lines[0].startswith("* generated by flow/decision_path.py")
    assert ".subckt dual_decision_path VDD VSS CLK RST_N DECA DECB SWAP_NEXT DA DB SWAP" in lines
    instances = {line.split()[0]: line.split()[1:] for line in lines if line.startswith("x")}
    assert set(instances) == {
        "xclkbuf_0_clk", "xclkbuf_1_0__f_clk", "xclkbuf_1_1__f_clk", "xplace1", "xinput1", "xinput2",
        "xchannel_a_decision_q__DFF_NN0_", "xchannel_a_fire_buffer", "xchannel_a_count_buffer",
        "xchannel_b_decision_q__DFF_NN0_", "xchannel_b_fire_buffer", "xchannel_b_count_buffer",
        "xswap__DFF_PN0_", "xoutput3",
    }
    # the clock root is listed once, ahead of both leaves
    assert [line.split()[0] for line in lines if line.startswith("xclkbuf")][0] == "xclkbuf_0_clk"
    assert instances["xchannel_a_fire_buffer"][0] == "fire_a" and instances["xchannel_a_fire_buffer"][-2] == "DA"
    assert instances["xswap__DFF_PN0_"][:3] == ["clknet_1_1__leaf_clk", "SWAP_NEXT", "RST_N"]
    assert instances["xoutput3"][-2] == "SWAP"
    capacitors = {line.split()[1]: float(line.split()[3][:-1]) for line in lines if line.startswith("c")}
    # route to the phases on DA and DB only, and the mux's A0 pin lumped on the swap flop's output
    assert capacitors["DA"] == pytest.approx(15.0) and capacitors["DB"] == pytest.approx(15.0)
    assert capacitors["SWAP"] == pytest.approx(1.0)
    assert capacitors["swap_q"] > 1.0
    assert "sky130_fd_sc_hd__dfrtp_1" in cells and "sky130_fd_sc_hd__mux2_1" not in cells


@needs_kit
def test_single_path_under_bare_names(tmp_path):
    nets = ["clk", "clknet_0_clk", "run_n", "decision", "decision_q", "fire", "decision_count"]
    text, _, _ = decision_path.build(results(tmp_path, SINGLE, nets), "single")
    assert ".subckt decision_path VDD VSS CLK RST_N DEC D" in text.splitlines()
    assert "xfire_buffer fire VSS VSS VDD VDD D sky130_fd_sc_hd__buf_2" in text.splitlines()


@needs_kit
def test_dual_path_rejects_split_reset(tmp_path):
    netlist = DUAL.replace(".RESET_B(run_n),\n    .CLK(", ".RESET_B(rst_n),\n    .CLK(")
    with pytest.raises(decision_path.PathError, match="reset from different nets"):
        decision_path.build(results(tmp_path, netlist, DUAL_NETS + ["rst_n"]), "dual")


@needs_kit
def test_wrong_design_is_refused(tmp_path):
    with pytest.raises(decision_path.PathError, match="not lakelight_controller"):
        decision_path.build(results(tmp_path, DUAL, DUAL_NETS), "single")
