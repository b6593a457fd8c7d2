# ------------------------------------------------------------------------------
# joins.py   disjoint sets of connected nodes
# ------------------------------------------------------------------------------


class Joins:

    def __init__(self):
        self.parent = {}

    def find(self, node):
        parent = self.parent
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)
