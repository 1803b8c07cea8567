# ---------------------------------------------------------------------------
# test_jsonfile.py  Strict reading of JSON inputs
# ---------------------------------------------------------------------------

import pytest

from egret import jsonfile
from egret.errors import EgretError


def test_object_with_its_keys(tmp_path):
    path = tmp_path / "t.json"
    path.write_text('{"cell": "x", "law": "fresh", "runs": 3}')
    assert jsonfile.read_object(path, "tables file", ("cell", "law"))["runs"] == 3


@pytest.mark.parametrize("content, message", [
    (None, "tables file missing: "),
    (b"{\xff}", "cannot read tables file "),
    (b"{", "is not JSON"),
    (b"[]", "does not hold an object"),
    (b'{"cell": "x"}', "has no law"),
    (b'{"cell": "x", "law": 1}', "has no law"),
])
def test_bad_file_fails(tmp_path, content, message):
    path = tmp_path / "t.json"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(EgretError, match=message):
        jsonfile.read_object(path, "tables file", ("cell", "law"))
