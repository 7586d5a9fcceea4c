# Disjoint sets

namespace eval lay {}

# Sets of one member each, as a dict from each member to its parent
proc lay::sets_create {members} {
    set parent [dict create]
    foreach member $members {
        if {[dict exists $parent $member]} {
            error "lay::sets_create: $member is listed twice"
        }
        dict set parent $member $member
    }
    return $parent
}

# Root of the set that holds member
proc lay::sets_find {parent member} {
    if {![dict exists $parent $member]} {
        error "lay::sets_find: $member is in no set"
    }
    set start $member
    set steps 0
    while {[dict get $parent $member] ne $member} {
        set member [dict get $parent $member]
        if {![dict exists $parent $member]} {
            error "lay::sets_find: the parent $member is in no set"
        }
        if {[incr steps] > [dict size $parent]} {
            error "lay::sets_find: the parents of $start form a loop"
        }
    }
    return $member
}

# Join the sets of a and b; returns the new parent dict
proc lay::sets_join {parent a b} {
    dict set parent [sets_find $parent $a] [sets_find $parent $b]
    return $parent
}

# Members of the set that holds member, in the order they were created
proc lay::sets_members {parent member} {
    set root [sets_find $parent $member]
    set members {}
    dict for {id -} $parent {
        if {[sets_find $parent $id] eq $root} {
            lappend members $id
        }
    }
    return $members
}

# Every set as a dict from its root to its members, in order of their first
# member
proc lay::sets_groups {parent} {
    set groups [dict create]
    dict for {id -} $parent {
        dict lappend groups [sets_find $parent $id] $id
    }
    return $groups
}
