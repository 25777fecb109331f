from dataclasses import dataclass

from .bottom import VALUE
