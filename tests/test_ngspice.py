from keiband import ngspice


def write(path, text):
    path.write_text(text)
    return path


def test_decks_with_equal_includes_in_other_folders_share_a_key(tmp_path):
    a = write(tmp_path / "a.spice", "* The cells of bench trim\n.subckt x a b\nr1 a b 1k\n.ends\n")
    b = write(tmp_path / "b.spice", "* The cells of bench modulator\n.subckt x a b\nr1 a b 1k\n.ends\n")
    deck = 'title\n.include "{}"\nv1 a 0 1\n.end\n'
    assert ngspice.deck_key(deck.format(a)) == ngspice.deck_key(deck.format(b))


def test_a_changed_cell_or_body_changes_the_key(tmp_path):
    a = write(tmp_path / "a.spice", ".subckt x a b\nr1 a b 1k\n.ends\n")
    b = write(tmp_path / "b.spice", ".subckt x a b\nr1 a b 2k\n.ends\n")
    deck = 'title\n.include "{}"\nv1 a 0 1\n.end\n'
    assert ngspice.deck_key(deck.format(a)) != ngspice.deck_key(deck.format(b))
    assert ngspice.deck_key(deck.format(a)) != ngspice.deck_key(deck.format(a).replace("v1 a 0 1", "v1 a 0 2"))
