import io
from pathlib import Path

import docutils.core
import pytest
from docutils import nodes

DOC = Path(__file__).resolve().parent.parent / "doc"
DOCUMENTS = ["datasheet.rst", "design_notes.rst", "design_review.rst"]
PORTS = ["VDD", "VSS", "VREF", "IBIAS", "DIN", "CLK", "EN", "RANGE", "OUTP", "OUTN"]
PORT_COLUMNS = ["Port", "Direction", "Level", "Use"]


def render(text, source="<string>"):
    """The doctree of text and every message of level WARNING or above that docutils gave."""
    # A user's docutils.conf could lower the report level or turn warnings off, so none
    # is read.
    stream = io.StringIO()
    tree = docutils.core.publish_doctree(text, source_path=source, settings_overrides={
        "report_level": 2, "halt_level": 5, "warning_stream": stream, "_disable_config": True})
    messages = [line for line in stream.getvalue().splitlines() if line.strip()]
    messages += [node.astext() for node in tree.findall(nodes.system_message) if node["level"] >= 2]
    return tree, messages


def ports_table(tree):
    """The header and body rows of the table under the Ports heading, as cell texts."""
    sections = [section for section in tree.findall(nodes.section) if "ports" in section["names"]]
    if len(sections) != 1:
        raise ValueError(f"{len(sections)} sections named Ports, not one")
    tables = list(sections[0].findall(nodes.table))
    if len(tables) != 1:
        raise ValueError(f"{len(tables)} tables under Ports, not one")
    heads = list(tables[0].findall(nodes.thead))
    bodies = list(tables[0].findall(nodes.tbody))
    if len(heads) != 1 or len(bodies) != 1:
        raise ValueError("the Ports table has no header row or no body")

    def rows(part):
        return [[entry.astext().strip() for entry in row.findall(nodes.entry)] for row in part.findall(nodes.row)]

    return rows(heads[0]), rows(bodies[0])


# RENDERING

@pytest.mark.parametrize("name", DOCUMENTS)
def test_document_renders_cleanly(name):
    path = DOC / name
    _, messages = render(path.read_text(encoding="utf-8"), str(path))
    assert not messages, "\n".join(messages)


def test_broken_table_is_reported():
    text = ("Ports\n-----\n\n"
            "===== =====\nPort  Use\n===== =====\nVDD   core\n"
            ".. note:: The table has no bottom border.\n")
    _, messages = render(text)
    assert any("Malformed table" in message for message in messages), messages


# PORTS TABLE

def test_datasheet_ports_table():
    path = DOC / "datasheet.rst"
    tree, _ = render(path.read_text(encoding="utf-8"), str(path))
    head, body = ports_table(tree)
    assert head == [PORT_COLUMNS]
    for row in body:
        assert len(row) == len(PORT_COLUMNS) and all(row), f"incomplete row {row}"
    named = [name for row in body for name in row[0].split(", ")]
    missing = [port for port in PORTS if port not in named]
    assert not missing, f"no row for {', '.join(missing)}"


def test_ports_table_run_into_directive_is_refused():
    # The simple table's border runs into the next directive, which docutils reports
    # only as INFO, so the table check has to find it.
    text = ("Ports\n-----\n\n"
            "=========== ============ ==============.. list-table::\n"
            "   :header-rows: 1\n\n"
            "   * - State\n     - Entered\n\n"
            "Operation\n---------\n\nThe control logic holds the IP in one of four states.\n")
    tree, messages = render(text)
    assert not messages
    with pytest.raises(ValueError, match="0 tables under Ports"):
        ports_table(tree)
