import pytest

import probes


@pytest.fixture(scope="module")
def results():
    return [probes.run(probe) for probe in probes.PROBES]


def test_every_probe_fails_with_its_message(results):
    wrong = [f"{probe.command} ({probe.about}): exit {status}, {first!r}" for probe, (status, first) in zip(probes.PROBES, results)
             if status != probe.status or probe.says not in first]
    assert not wrong, "\n".join(wrong)


def test_the_table_in_the_checks_document_is_what_the_probes_give(results):
    assert probes.section(probes.DOC.read_text()) == probes.table(results), f"`{probes.COMMAND}` rewrites the table"


@pytest.mark.parametrize("text", ["no table", f"{probes.END}\n{probes.BEGIN}", f"{probes.BEGIN}\n{probes.BEGIN}\n{probes.END}"])
def test_a_document_without_one_table_fails(text):
    with pytest.raises(ValueError, match="no single generated probe table"):
        probes.section(text)
