import shutil

import pytest

needs_magic = pytest.mark.skipif(shutil.which("magic") is None, reason="Magic is not installed")
