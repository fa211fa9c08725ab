# Union-find over net names


class UnionFind:
    def __init__(self, items=()):
        self.parent = {item: item for item in items}

    def find(self, item):
        self.parent.setdefault(item, item)
        while self.parent[item] != item:
            self.parent[item] = self.parent[self.parent[item]]
            item = self.parent[item]
        return item

    def join(self, first, second, keep=()):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        # Keep a pin name as root
        if second in keep and first not in keep:
            first, second = second, first
        self.parent[second] = first
