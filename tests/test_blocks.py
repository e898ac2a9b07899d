"""Generated blocks of the documents."""

import pytest

from tools import settings


def test_a_block_is_replaced_between_its_markers(tmp_path):
    page = tmp_path / "page.md"
    page.write_text("head\n<!-- dips:begin -->\nold\n<!-- dips:end -->\ntail\n")
    settings.rewrite_block(page, "dips", "new")
    assert page.read_text() == "head\n<!-- dips:begin -->\nnew\n<!-- dips:end -->\ntail\n"


def test_a_page_without_the_block_fails(tmp_path):
    page = tmp_path / "page.md"
    page.write_text("head\n<!-- dips:begin -->\nold\n")
    with pytest.raises(ValueError, match="no <!-- dips:begin -->"):
        settings.rewrite_block(page, "dips", "new")
