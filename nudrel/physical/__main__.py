"""python -m nudrel.physical <step> <block>... (blocks/block.mk and the Makefile call it)."""
import sys

from .layout import main

sys.exit(main())
