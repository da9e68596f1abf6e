# Term-by-term comparison of two parameter sets

import dataclasses
from pathlib import Path

import pytest

from gtosc import model, terms

PARAMETERS = Path(__file__).resolve().parent / "cases" / "model_parameters.txt"


@pytest.fixture
def known():
    return model.read(PARAMETERS).corner


def test_terms_add_up_to_the_period(known):
    current = known.si("i16_na")
    assert sum(terms.terms(known, current).values()) == pytest.approx(model.period(known, current))


def test_steps_run_from_the_first_set_to_the_second(known):
    current = known.si("i16_na")
    second = dataclasses.replace(known, c16_ff=known.c16_ff * 1.1, c160_ff=known.c160_ff * 1.1, qos_fc=known.qos_fc * 2)
    rows = terms.steps(known, second, current)
    assert rows[0][1] == pytest.approx(1 / model.period(known, current))
    assert rows[-1][1] == pytest.approx(1 / model.period(second, current))


def test_each_step_moves_only_its_own_term(known):
    current = known.si("i16_na")
    second = dataclasses.replace(known, qos_fc=known.qos_fc * 2)
    rows = dict(terms.steps(known, second, current))
    assert rows["C on vc"] == pytest.approx(rows["first set"])
    assert rows["one-shot t_os"] < rows["comparator overdrive V_od"]
    assert rows["charging current k_chg I - I_leak"] == pytest.approx(rows["one-shot t_os"])


def test_more_capacitance_lowers_the_frequency(known):
    current = known.si("i16_na")
    second = dataclasses.replace(known, c16_ff=known.c16_ff * 1.2, c160_ff=known.c160_ff * 1.2)
    rows = dict(terms.steps(known, second, current))
    assert rows["C on vc"] < rows["first set"]


def test_every_parameter_belongs_to_one_group():
    grouped = [name for _, names in terms.GROUPS for name in names]
    assert sorted(grouped) == sorted(parameter.name for parameter in model.TABLE[2:] if parameter.name not in ("i16_na", "i160_na"))
    assert len(grouped) == len(set(grouped))


def test_a_missing_file_fails(tmp_path, capsys):
    assert terms.main([str(tmp_path / "none.txt"), str(PARAMETERS)]) == 1
    assert "error" in capsys.readouterr().err
