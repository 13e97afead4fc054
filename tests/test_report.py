import pytest

from khutor_trim.report import ReportError, conversion, main

SUMMARY = """convert typical temp=27.0: code=600, vptat_v=0.52743, code_error_lsb=0.27
row conversion_typical, met: 0.27 LSB at typical temp=27.0
Not a sign-off. Schematic of ptat_core and 30 more; runs in build/convert/spec
"""


def test_known_answer(tmp_path, capsys):
    assert conversion(SUMMARY) == ("typical", "temp=27.0", 600)
    summary = tmp_path / "convert.log"
    summary.write_text(SUMMARY.replace("code=600", "code=466"))
    assert main([str(summary)]) == 0
    assert "code 466, -39.90 C" in capsys.readouterr().out


def test_code_last_in_line():
    assert conversion("convert slow_cold temp=-40.0: vptat_v=0.41, code=467\n")[2] == 467


@pytest.mark.parametrize("text", [
    "",
    "convert typical temp=27.0: vptat_v=0.52743\n",
    "convert typical temp=27.0: code=6o0\n",
    "convert typical temp=27.0: code=600.5\n",
    "convert typical temp=27.0: code=1024\n",
    "convert typical temp=27.0: code=none\n",
    SUMMARY + SUMMARY,
    "convert typical temp=27.0: ngspice: Error: Transient op failed\n",
])
def test_garbled_summary_fails(text):
    with pytest.raises(ReportError):
        conversion(text)


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.log")]) == 1
    assert "khutor_trim.report" in capsys.readouterr().err
