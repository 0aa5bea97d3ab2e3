import pytest

from orogate.cli import main


@pytest.mark.parametrize("arguments", [["trim", "boost", "--corners", "all"],
                                       ["spec"]])
def test_unwritten_commands_say_so(capsys, arguments):
    assert main(arguments) == 2
    lines = capsys.readouterr().err.strip().splitlines()
    assert lines == [f"orogate {arguments[0]}: not written yet"]


def test_unknown_argument_of_a_written_command_fails(capsys):
    with pytest.raises(SystemExit) as stop:
        main(["size", "--rows", "32", "--corners", "tt", "--vdd", "1.8", "--colour", "red"])
    assert stop.value.code == 2
    assert "--colour" in capsys.readouterr().err
