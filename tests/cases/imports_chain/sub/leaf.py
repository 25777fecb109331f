from ..bottom import VALUE

LEAF = VALUE
