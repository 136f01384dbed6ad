"""Self-test reference sequence and bench parsing tests."""

from pathlib import Path

import pytest

from sonde import bist, march
from sonde.march import CHECK_STEP, Step

CASES = Path(__file__).parent / "cases"


def trace_lines(steps):
    lines = []
    for step in steps:
        if step.enable:
            lines.append(f"trace en=1 we={step.write} a={step.address:x} d={step.data:04x}")
        else:
            lines.append("trace en=0 we=0 a=0 d=00ff")
    return lines


def bench_log(verdicts=None, functional=None):
    """A bench log as the testbench prints it for a good controller."""
    lines = ["bench models=2 cycle_limit=1602"]
    for inverse in (0, 1):
        for word in range(16):
            value = (functional or {}).get(("reset", inverse, word), bist.functional_expected(inverse, word))
            lines.append(f"functional phase=reset inverse={inverse} word={word} read={value:04x}")
    lines += trace_lines(march.expected_trace())
    for index, (done, fail, cycles, fail_cycle) in enumerate(verdicts or [(1, 0, 801, -1), (1, 1, 801, 36)]):
        lines.append(f"verdict model={index} done={done} fail={fail} cycles={cycles} fail_cycle={fail_cycle}")
    for inverse in (0, 1):
        for word in range(16):
            value = bist.functional_expected(inverse, word)
            lines.append(f"functional phase=done inverse={inverse} word={word} read={value:04x}")
    for index, (done, fail, _, _) in enumerate(verdicts or [(1, 0, 801, -1), (1, 1, 801, 36)]):
        lines.append(f"held model={index} done={done} fail={fail} busy=0")
    lines += ["end of bench", "- tb/tb_bist.sv:150: Verilog $finish"]
    return lines


TWO_MODELS = (bist.Model("good", None, False), bist.Model("stuck_bit", "bist_model_stuck_bit.patch", True))


def test_reference_length():
    print("March C- over 16 words and 5 backgrounds")
    assert len(march.march_c_minus(backgrounds=(0x0000,))) == 160
    assert len(march.march_c_minus()) == 800
    trace = march.expected_trace()
    assert len(trace) == 801
    assert trace[-1] == CHECK_STEP


def test_first_and_last_steps():
    print("first writes, first read and the last read")
    steps = march.march_c_minus()
    assert steps[0] == Step(1, 1, 0, 0x0000)
    assert steps[1] == Step(1, 1, 1, 0x0000)
    assert steps[16] == Step(1, 0, 0, 0x0000)
    assert steps[17] == Step(1, 1, 0, 0xFFFF)
    assert steps[160] == Step(1, 1, 0, 0x5555)
    assert steps[-1] == Step(1, 0, 15, 0x00FF)


def test_down_elements_count_down():
    print("address order of the down elements, background 0x3333")
    steps = march.march_c_minus()[320:480]
    down_r0_w1 = steps[80:112]
    down_r1_w0 = steps[112:144]
    assert [step.address for step in down_r0_w1[::2]] == list(range(15, -1, -1))
    assert [step.address for step in down_r1_w0[1::2]] == list(range(15, -1, -1))
    assert down_r0_w1[0] == Step(1, 0, 15, 0x3333)
    assert down_r0_w1[1] == Step(1, 1, 15, 0xCCCC)
    assert down_r1_w0[0] == Step(1, 0, 15, 0xCCCC)
    assert down_r1_w0[-1] == Step(1, 1, 0, 0x3333)
    assert [step.address for step in steps[48:80:2]] == list(range(16))


def test_trace_round_trip():
    print("reference written as trace lines and parsed back")
    reference = march.expected_trace()
    trace = march.parse_trace(["bench models=1 cycle_limit=1602", *trace_lines(reference), "end of bench"])
    compare = march.compare_trace(trace, reference)
    assert compare.compared == 801
    assert compare.failures == 0


def test_compare_finds_known_miss():
    print("one wrong address, one wrong data word, one read turned into a write")
    reference = march.expected_trace()
    trace = list(reference)
    trace[113] = trace[113]._replace(address=0)
    trace[400] = trace[400]._replace(data=trace[400].data ^ 0x0100)
    trace[16] = trace[16]._replace(write=1)
    compare = march.compare_trace(trace, reference)
    assert [index for index, _, _ in compare.differing] == [16, 113, 400]
    assert compare.failures == 3


def test_compare_down_element_counting_up():
    print("down r1 w0 counting up in every background")
    reference = march.expected_trace()
    trace = list(reference)
    for start in range(112, 800, 160):
        element = reference[start:start + 32]
        for offset, step in enumerate(element):
            trace[start + offset] = step._replace(address=15 - step.address)
    assert march.compare_trace(trace, reference).failures == 160


def test_compare_counts_length():
    print("a trace short by 10 steps and one long by 3")
    reference = march.expected_trace()
    short = march.compare_trace(reference[:-10], reference)
    assert (short.missing, short.extra, short.failures) == (10, 0, 10)
    long = march.compare_trace(reference + [Step(1, 0, 0, 0)] * 3, reference)
    assert (long.missing, long.extra, long.failures) == (0, 3, 3)
    assert march.compare_trace([], reference).failures == 801


def test_check_step_needs_no_access():
    print("the check cycle compares enable alone")
    reference = march.expected_trace()
    assert march.compare_trace(reference[:-1] + [Step(0, 1, 7, 0x1234)], reference).failures == 0
    assert march.compare_trace(reference[:-1] + [Step(1, 0, 0, 0x00FF)], reference).failures == 1


@pytest.mark.parametrize("line", [
    "trace en=1 we=0 a=3 d=00",
    "trace en=1 we=0 a=3",
    "trace en=2 we=0 a=3 d=0000",
    "trace en=1 we=0 a=g d=0000",
    "trace en=1 we=0 a=3 d=0000 extra",
    "trace",
])
def test_garbled_trace_line_raises(line):
    print(f"garbled line {line!r}")
    with pytest.raises(ValueError):
        march.parse_trace(["trace en=1 we=1 a=0 d=0000", line])


def test_good_log_has_no_failures():
    print("log of a good controller")
    counts, _ = bist.count_failures(bench_log(), TWO_MODELS)
    assert counts == {"trace": 0, "verdicts": 0, "functional": 0}


def test_wrong_verdicts_counted():
    print("good model failed, faulty model passed, and a done that never came")
    counts, report = bist.count_failures(bench_log([(1, 1, 801, 36), (1, 0, 801, -1)]), TWO_MODELS)
    assert counts["verdicts"] == 2
    assert "first miscompare at step 34" in "\n".join(report)
    counts, _ = bist.count_failures(bench_log([(1, 0, 801, -1), (0, 1, -1, 36)]), TWO_MODELS)
    assert counts["verdicts"] == 1


def test_functional_wrong_bits_counted():
    print("two bits wrong in one functional read, one in another")
    expected = bist.functional_expected(0, 5)
    assert expected == 0xA5C6
    assert bist.functional_expected(1, 5) == 0x5A39
    log = bench_log(functional={("reset", 0, 5): expected ^ 0x0018, ("reset", 1, 15): 0x5A33 ^ 0x0001})
    counts, _ = bist.count_failures(log, TWO_MODELS)
    assert counts["functional"] == 3


def test_missing_or_garbled_lines_raise():
    print("a functional read left out, a garbled verdict, a stray line, a bench cut short")
    log = bench_log()
    broken = [line for line in log if not line.startswith("functional phase=done inverse=1 word=7 ")]
    with pytest.raises(ValueError):
        bist.count_failures(broken, TWO_MODELS)
    broken = [line.replace("fail=0 cycles", "fail=? cycles") for line in log]
    with pytest.raises(ValueError):
        bist.count_failures(broken, TWO_MODELS)
    with pytest.raises(ValueError):
        bist.count_failures(log[:100] + ["Segmentation fault"] + log[100:], TWO_MODELS)
    with pytest.raises(ValueError):
        bist.count_failures(log[:-2], TWO_MODELS)


def reset_line(sample, ram_a="1010", bist_fail="0"):
    return (f"sample={sample} ram_en=0 ram_we=1 ram_a={ram_a} ram_d=0101101000111100 "
            f"bist_busy=0 bist_done=0 bist_fail={bist_fail}")


def test_unknown_outputs_counted():
    print("two unknown address bits and a floating fail flag in one sample, one of them again in another")
    lines = [reset_line("reset_no_clock", ram_a="1x1z"), reset_line("reset_clocked", bist_fail="x"),
             reset_line("released", ram_a="1x10"), "end of bench"]
    unknown, _ = bist.unknown_outputs(lines)
    assert unknown == 3
    lines = [reset_line(sample) for sample in bist.RESET_SAMPLES]
    assert bist.unknown_outputs(lines)[0] == 0


def test_reset_samples_checked():
    print("a sample missing, an output too narrow, a stray line")
    with pytest.raises(ValueError):
        bist.unknown_outputs([reset_line("reset_no_clock"), reset_line("released")])
    with pytest.raises(ValueError):
        bist.unknown_outputs([reset_line("reset_no_clock", ram_a="101"), reset_line("reset_clocked"),
                              reset_line("released")])
    with pytest.raises(ValueError):
        bist.unknown_outputs([reset_line(sample) for sample in bist.RESET_SAMPLES] + ["VCD warning"])


def test_model_copies(tmp_path):
    print("every model copy patched and renamed")
    for model in bist.MODELS:
        text = bist.model_copy(model, tmp_path).read_text()
        assert f"module sonde_ram_model_{model.name} " in text
        assert (text.replace(f"sonde_ram_model_{model.name}", "sonde_ram_model") == bist.MODEL.read_text()) \
            == (model.patch is None)


def test_patch_that_does_not_apply_raises(tmp_path, monkeypatch):
    print("a stale patch and a patch without its test-bug header")
    cases = tmp_path / "cases"
    cases.mkdir()
    text = (CASES / "bist_model_stuck_bit.patch").read_text()
    (cases / "stale.patch").write_text(text.replace(" begin\n", " begin // edited\n", 1))
    (cases / "plain.patch").write_text(text.split("\n\n", 1)[1])
    monkeypatch.setattr(bist, "CASES", cases)
    with pytest.raises(bist.BenchError):
        bist.model_copy(bist.Model("stale", "stale.patch", True), tmp_path)
    with pytest.raises(bist.BenchError):
        bist.model_copy(bist.Model("plain", "plain.patch", True), tmp_path)
    with pytest.raises(bist.BenchError):
        bist.model_copy(bist.Model("absent", "absent.patch", True), tmp_path)
