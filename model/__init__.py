"""KILAR behavioural model"""
